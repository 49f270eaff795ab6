# ============================================================================================
# conftest.py: unit tests keep out of the sign-off's simulation queue
# ============================================================================================
import pytest

from angletick import slots


@pytest.fixture(autouse=True)
def unthrottled(monkeypatch):
    # The unit tests run beside `signoff run`; their few small decks would otherwise wait behind
    # every queued bench run. The slot tests name their own rooms.
    monkeypatch.setattr(slots, "where", lambda: None)
    monkeypatch.delenv("ANGLETICK_SLOTS", raising=False)
