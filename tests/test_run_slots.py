import threading
import time

import pytest

from pumice.spice import run_slot, run_slots


def hold(folder, slots, entered, release, taken):
    with run_slot(folder, slots, poll=0.01) as slot:
        taken.append(slot)
        entered.set()
        release.wait(10)


def start(folder, slots):
    entered, release, taken = threading.Event(), threading.Event(), []
    thread = threading.Thread(target=hold, args=(folder, slots, entered, release, taken))
    thread.start()
    return thread, entered, release, taken


def test_second_run_waits_for_the_only_slot(tmp_path):
    first, first_in, first_release, _ = start(tmp_path, 1)
    assert first_in.wait(5)
    second, second_in, second_release, _ = start(tmp_path, 1)
    assert not second_in.wait(0.3)
    first_release.set()
    assert second_in.wait(5)
    second_release.set()
    first.join()
    second.join()


def test_two_slots_run_side_by_side(tmp_path):
    runs = [start(tmp_path, 2) for _ in range(2)]
    assert all(entered.wait(5) for _, entered, _, _ in runs)
    assert sorted(taken[0] for *_, taken in runs) == [0, 1]
    for thread, _, release, _ in runs:
        release.set()
        thread.join()


def test_slot_is_free_again_after_a_failed_run(tmp_path):
    try:
        with run_slot(tmp_path, 1, poll=0.01):
            raise RuntimeError("run failed")
    except RuntimeError:
        pass
    thread, entered, release, _ = start(tmp_path, 1)
    assert entered.wait(5)
    release.set()
    thread.join()


def test_claim_holds_single_runs_back_until_the_gathering_ends(tmp_path):
    # one slot of two is busy; a two-slot gathering claims the free one and waits for the other
    busy, busy_in, busy_release, _ = start(tmp_path, 2)
    assert busy_in.wait(5)
    gathered, gather_release = threading.Event(), threading.Event()

    def gather():
        with run_slots(2, tmp_path, 2, poll=0.01) as taken:
            assert sorted(taken) == [0, 1]
            gathered.set()
            gather_release.wait(10)

    gatherer = threading.Thread(target=gather)
    gatherer.start()
    time.sleep(0.2)
    # a single run asked for now must not take the slot that the gathering holds or waits for
    late, late_in, late_release, _ = start(tmp_path, 2)
    assert not late_in.wait(0.3)
    busy_release.set()
    busy.join()
    assert gathered.wait(5)
    assert not late_in.wait(0.3)
    gather_release.set()
    gatherer.join()
    assert late_in.wait(5)
    late_release.set()
    late.join()


def test_gathering_more_slots_than_there_are_is_refused(tmp_path):
    with pytest.raises(ValueError):
        with run_slots(3, tmp_path, 2, poll=0.01):
            pass
