# ------------------------------------------------------------------------------
# test_01_kit.py    device limits and kit names
# ------------------------------------------------------------------------------

import pytest

from radiant_cells import kit

MODELS = sorted(kit.DEVICES)
GRID = kit.RULES["grid"]


def limits(model):
    return kit.DEVICES[model]["wmin"], kit.DEVICES[model]["lmin"]


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def test_every_model_is_known():
    assert MODELS == ["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"]


@pytest.mark.parametrize("model", MODELS)
def test_minimum_size_passes(model):
    wmin, lmin = limits(model)
    kit.check_device(model, wmin, lmin)


@pytest.mark.parametrize("model", MODELS)
def test_width_below_minimum_fails(model):
    wmin, lmin = limits(model)
    with pytest.raises(ValueError, match="W = "):
        kit.check_device(model, round(wmin - GRID, 3), lmin)


@pytest.mark.parametrize("model", MODELS)
def test_length_below_minimum_fails(model):
    wmin, lmin = limits(model)
    with pytest.raises(ValueError, match="L = "):
        kit.check_device(model, wmin, round(lmin - GRID, 3))


@pytest.mark.parametrize("model", MODELS)
@pytest.mark.parametrize("dimension", ["w", "l"])
def test_off_grid_size_fails(model, dimension):
    wmin, lmin = limits(model)
    size = {"w": wmin, "l": lmin}
    size[dimension] += GRID / 2
    with pytest.raises(ValueError, match="grid"):
        kit.check_device(model, size["w"], size["l"])


def test_unknown_model_fails():
    with pytest.raises(ValueError, match="unknown device"):
        kit.check_device("nfet_bogus", 0.42, 0.15)


# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------

def test_own_kit_passes():
    kit.check_kit("sky130")


def test_wrong_kit_fails():
    with pytest.raises(ValueError, match="nokit"):
        kit.check_kit("nokit")
