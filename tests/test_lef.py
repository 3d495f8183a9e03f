# ----------------------------------------------------------------------------
# test_lef.py    built LEF abstract of the macro against its ports
# ----------------------------------------------------------------------------
# signoff's lef check judges the abstract against the layout. These tests hold
# it to the schematic's ports and to the pin layers of the datasheet.

from conftest import ROOT

CELL = "towgain_g4"
LEF = ROOT / "build" / "lef" / f"{CELL}.lef"
LVS = ROOT / "build" / "xschem" / "lvs" / f"{CELL}.spice"

# metal of each pin, as the datasheet's pin table of the macro gives it
PLAN = {"vdd": "met1", "vss": "met1", "ibias": "met1", "pd": "met2", "lp": "met2", "vcm": "met3", "in": "met2",
        "out": "met3"}

# a pin, then an obstruction on the same metal, as Magic writes them
SMALL = """\
MACRO cell
  SIZE 10.000 BY 5.000 ;
  PIN a
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 1.000 0.500 1.300 ;
    END
  END a
  OBS
      LAYER met2 ;
        RECT 1.000 0.000 10.000 5.000 ;
  END
END cell
"""

# ----------------------------------------------------------------------------
# LEF and netlist
# ----------------------------------------------------------------------------

def macros(text):
    """{macro: {"size": (w, h), "pins": {pin: {"use": USE, "shapes": [(layer, rect)]}}}}."""
    found, macro, pin, layer = {}, None, None, None
    for line in text.split("\n"):
        words = line.replace(";", " ").split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "MACRO":
            macro = found[words[1]] = {"size": None, "pins": {}}
        elif macro is None:
            continue
        elif words[0] == "SIZE":
            macro["size"] = (float(words[1]), float(words[3]))
        elif words[0] == "PIN":
            pin = macro["pins"][words[1]] = {"use": "SIGNAL", "shapes": []}
        elif words[0] == "USE" and pin is not None:
            pin["use"] = words[1]
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT" and pin is not None:
            pin["shapes"].append((layer, tuple(float(value) for value in words[1:5])))
        # a named END closes a pin or the macro, and OBS holds no pin shapes
        elif words[0] == "OBS" or (words[0] == "END" and len(words) > 1):
            pin = None
            if words[-1] in found:
                macro = None
    return found


def schematic_ports():
    for line in LVS.read_text().split("\n"):
        words = line.split()
        if words[:2] == [".subckt", CELL]:
            return words[2:]
    raise AssertionError(f"no .subckt {CELL} in {LVS}")


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

def built():
    for path in (LEF, LVS):
        assert path.is_file(), f"{path} is missing: run make first"
    return macros(LEF.read_text())


def test_every_port_of_the_macro_is_a_pin():
    found = built()
    assert list(found) == [CELL]
    pins = found[CELL]["pins"]
    assert sorted(pins) == sorted(schematic_ports())
    assert pins["vdd"]["use"] == "POWER" and pins["vss"]["use"] == "GROUND"


def test_each_pin_lies_on_the_metal_of_the_pin_table():
    pins = built()[CELL]["pins"]
    assert sorted(PLAN) == sorted(pins)
    for name, metal in PLAN.items():
        assert pins[name]["shapes"] and {layer for layer, _ in pins[name]["shapes"]} == {metal}, name


def test_obstructions_are_not_read_as_pin_shapes():
    found = macros(SMALL)
    assert found["cell"]["size"] == (10.0, 5.0)
    assert found["cell"]["pins"] == {"a": {"use": "SIGNAL", "shapes": [("met2", (0.0, 1.0, 0.5, 1.3))]}}
