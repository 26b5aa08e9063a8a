import threading

from pumice.spice import run_slot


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
