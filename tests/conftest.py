# ------------------------------------------------------------------------------
# conftest.py    fixtures shared by every test module
# ------------------------------------------------------------------------------

import pytest


@pytest.fixture(scope="session")
def cache(tmp_path_factory):
    """One device cache for the whole run, so that Magic draws each device once."""
    return tmp_path_factory.getbasetemp() / "devices"
