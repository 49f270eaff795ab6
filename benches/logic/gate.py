# ============================================================================================
# gate.py: cycles of oe low before each fall of en
# ============================================================================================


def gate_waits(rows):
    """Every fall of en as (cycle, cycles that oe had been low by then), from rows sampled after
    each rising edge; the count is None when oe was still high as en fell."""
    waits = []
    low_since = None
    previous = None
    for row in rows:
        if row["oe"]:
            low_since = None
        elif low_since is None:
            low_since = row["k"]
        if previous is not None and previous["en"] and not row["en"]:
            waits.append((row["k"], None if low_since is None else row["k"] - low_since))
        previous = row
    return waits
