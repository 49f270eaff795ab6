# ============================================================================================
# conftest.py: unit tests keep out of the sign-off's simulation queue
# ============================================================================================
import pytest

from angletick import slots


@pytest.fixture(autouse=True)
def own_slot_room(tmp_path_factory, monkeypatch):
    # The unit tests run beside `signoff run`; their few small decks would otherwise wait behind
    # every queued bench run.
    monkeypatch.setattr(slots, "ROOM", tmp_path_factory.mktemp("slots"))
    monkeypatch.setenv("ANGLETICK_SIM_CAP", "100000")
