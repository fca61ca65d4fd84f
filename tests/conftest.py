import pytest

from coincidencetiler import kits
from coincidencetiler.primitives import cell


@pytest.fixture(scope="session")
def sky130():
    return kits.load("sky130")


@pytest.fixture(scope="session")
def pump_pair(sky130):
    return cell("ct_pump_pair").build(sky130)


@pytest.fixture(scope="session")
def mim_pair(sky130):
    return cell("ct_mim_pair").build(sky130)
