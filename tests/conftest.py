import pytest

from orchardcells.layout import kit


# KIT FIXTURES OF THE LAYOUT TESTS
@pytest.fixture
def pdk():
    try:
        kit.kit_root()
    except kit.KitMissing as missing:
        pytest.fail(f"the layout tests need the kit under $PDK_ROOT: {missing}")


@pytest.fixture
def layout(pdk):
    return kit.new_layout()
