import shutil

import pytest


def tool(name):
    """The path of a command that the test needs; the test fails when it is not installed."""
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path
