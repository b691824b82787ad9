import os

import pytest

from tanlay import tech

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


@pytest.fixture(scope="session")
def cases():
    return CASES


@pytest.fixture(scope="session")
def templates():
    # the committed copy covers every variant of rtz_c and rtz_b
    return tech.load_templates(os.path.join(tech.TECH_DIR, "templates.yaml"))
