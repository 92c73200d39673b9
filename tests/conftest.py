import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def kit():
    from inulay import kit as kitmodule

    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; the tests need the IHP SG13G2 kit")
    return kitmodule.load()
