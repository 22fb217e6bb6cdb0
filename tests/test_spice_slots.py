"""Memory slots for the large ngspice sessions (spice/slots.py): how many, and that a session
waits while every slot is held, then runs."""
import os
import threading

import pytest

from spice.slots import memory_slot, slot_count, slot_dir


def test_slot_count_from_memory():
    assert slot_count(1_600_000_000, total=24 * 2**30) == 9      # 0.6 x 24 GiB / 1.6 GB
    assert slot_count(10_000_000_000, total=4 * 2**30) == 1      # never fewer than one
    with pytest.raises(ValueError):
        slot_count(0)


def test_a_session_waits_for_a_free_slot():
    pool = f"test-{os.getpid()}"
    events = []
    with memory_slot(pool, 1, slots=2) as a, memory_slot(pool, 1, slots=2) as b:
        assert {a, b} == {0, 1}
        got = threading.Event()

        def third():
            with memory_slot(pool, 1, slots=2, on_wait=lambda n: events.append(("wait", n))) as c:
                events.append(("slot", c))
                got.set()

        t = threading.Thread(target=third)
        t.start()
        assert not got.wait(1.5)               # both slots held: the third waits
    t.join()
    assert got.is_set()
    assert events[0] == ("wait", 2) and events[1][0] == "slot"
    for f in slot_dir().glob(f"{pool}.*.lock"):
        f.unlink()
