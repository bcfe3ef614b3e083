"""Core slots of the bench runner"""

import threading

from doorail import spice


def test_slots_are_exclusive_and_freed(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOT_POLL", 0.05)
    first = spice.take_slot(tmp_path, count=2)
    second = spice.take_slot(tmp_path, count=2)
    taken = []
    waiter = threading.Thread(target=lambda: taken.append(spice.take_slot(tmp_path, count=2)))
    waiter.start()
    waiter.join(0.5)
    assert not taken, "a third run took a slot while both were held"
    second.close()
    waiter.join(5)
    assert len(taken) == 1, "a freed slot was not taken"
    for handle in (first, taken[0]):
        handle.close()


def test_slot_files_are_per_core(tmp_path):
    held = [spice.take_slot(tmp_path, count=3) for _ in range(3)]
    assert sorted(p.name for p in tmp_path.iterdir()) == ["core0", "core1", "core2"]
    for handle in held:
        handle.close()
