"""A damaged test module for tests/test_policy.py: one skip and one xfail, both must FAIL."""
import pytest


def test_skipped():
    pytest.skip("a skipped test must count as a failure")


@pytest.mark.xfail(reason="an xfail must count as a failure")
def test_xfailed():
    assert False
