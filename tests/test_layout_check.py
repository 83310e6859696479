"""Shared layout reading of the checks"""

import pytest

from bagstrand.checks.layout import LayoutError, UnreadableError, report


def passes():
    return True, "fine"


def fails():
    return False, "open"


def unreadable():
    raise UnreadableError("b.gds", "no such file")


def broken():
    raise LayoutError("c.gds", "no top cell")


@pytest.mark.parametrize("jobs, status", [
    ([passes, passes], 0),
    ([passes, fails], 1),
    ([fails, passes], 1),
    ([fails, unreadable], 2),
    ([unreadable, fails], 2),
    ([broken, passes], 1),
    ([passes, broken], 1),
    ([unreadable, broken], 2),
    ([broken, unreadable], 2),
])
def test_worst_status_in_either_order(capsys, jobs, status):
    assert report([(f"{index}.gds", job) for index, job in enumerate(jobs)]) == status
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert len(lines) == len(jobs)
    assert all(line.startswith(("pass ", "fail ")) for line in lines)


def test_lines_name_each_file(capsys):
    report([("a.gds", passes), ("b.gds", unreadable), ("c.gds", broken)])
    assert capsys.readouterr().out.splitlines() == ["pass a.gds: fine", "fail b.gds: no such file",
                                                    "fail c.gds: no top cell"]
