import sys
import threading

import pytest

from pumice.parallel import side_by_side


def printer(name, lines, started, other):
    def job():
        started.set()
        other.wait(5)
        for k in range(lines):
            print(f"{name}_{k} = {k}")
        return name
    return job


def test_lines_of_each_job_come_whole_and_in_order(capsys):
    first, second = threading.Event(), threading.Event()
    results = side_by_side([printer("a", 2000, first, second), printer("b", 2000, second, first)])
    assert results == ["a", "b"]
    lines = capsys.readouterr().out.splitlines()
    assert lines == [f"a_{k} = {k}" for k in range(2000)] + [f"b_{k} = {k}" for k in range(2000)]


def test_a_failed_job_still_prints_and_raises_after_the_others(capsys):
    def failing():
        print("before the failure")
        raise ValueError("no table")

    def passing():
        print("other job")
        return 1

    with pytest.raises(ValueError, match="no table"):
        side_by_side([failing, passing])
    assert capsys.readouterr().out.splitlines() == ["before the failure", "other job"]


def test_stdout_is_given_back(capsys):
    before = sys.stdout
    side_by_side([lambda: print("x")])
    assert sys.stdout is before
