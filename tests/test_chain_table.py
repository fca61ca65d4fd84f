import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("chain_table", ROOT / "doc" / "chain_table.py")
chain_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(chain_table)


def values(**changes):
    rows = []
    for corner in chain_table.CORNERS:
        rows += [("chain_crossing", f"{corner} vref_pos={pos}", value) for pos, value in ((0, 30.0), (0.5, 20.0), (1, 12.0))]
        rows += [("chain_time_gain", f"{corner} vref_pos={pos}", value) for pos, value in ((0, 9.0), (1, 8.0))]
        rows += [("chain_energy", f"{corner} vref_pos=0", 11.0), ("chain_energy", f"{corner} vref_pos=1", 6.0)]
        rows += [("chain_reset", f"{corner} vin_conv=0.0 vin_next=0.1", 0.01),
                 ("chain_reset", f"{corner} vin_conv=0.7 vin_next=0.6", 0.02)]
        if corner.startswith("ff"):
            rows += [("chain_stress", f"{corner} vin_conv=0.1 vin_next=0.1", 1.1),
                     ("chain_stress", f"{corner} vin_conv=0.6 vin_next=0.1", 1.0)]
    rows += [("chain_pump_offset", "tt refer=1 vref_pos=0, sigma of 40 samples", 2.0),
             ("chain_pump_offset", "tt refer=1 vref_pos=1, sigma of 40 samples", 2.2)]
    for key, value in changes.items():
        rows = [row for row in rows if row[0] != key] + value
    return rows


def write(path, rows):
    lines = ["row,where,value,unit,netlist"] + [f'{row},"{where}",{value},x,layout' for row, where, value in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_table_reads_every_column(tmp_path):
    text = chain_table.table(chain_table.read(write(tmp_path / "values.csv", values())))
    assert "   * - ff_cold\n     - 30.0\n     - 12.0\n     - 8.00\n     - 11.0 and 6.0\n     - 0.020\n     - 1.100" in text
    assert "   * - tt\n" in text and "not run" in text
    assert "2.00 mV (tt refer=1 vref_pos=0) and 2.20 mV" in text


@pytest.mark.parametrize("order", [(9.0, 3.0), (3.0, 9.0)])
def test_least_gain_is_picked_in_either_order(tmp_path, order):
    gains = [("chain_time_gain", f"{corner} vref_pos={pos}", value) for corner in chain_table.CORNERS
             for pos, value in zip((0, 1), order)]
    text = chain_table.table(chain_table.read(write(tmp_path / "values.csv", values(chain_time_gain=gains))))
    assert "     - 3.00\n" in text and "     - 9.00\n" not in text


@pytest.mark.parametrize("order", [(0.4, 0.6), (0.6, 0.4)])
def test_greatest_residue_is_picked_in_either_order(tmp_path, order):
    resets = [("chain_reset", f"{corner} vin_conv={conv}", value) for corner in chain_table.CORNERS
              for conv, value in zip((0.0, 0.7), order)]
    text = chain_table.table(chain_table.read(write(tmp_path / "values.csv", values(chain_reset=resets))))
    assert "     - 0.600\n" in text and "     - 0.400\n" not in text


@pytest.mark.parametrize("order", [((0, 30.0), (1, 12.0)), ((1, 12.0), (0, 30.0))])
def test_crossing_ends_are_picked_by_level_in_either_order(tmp_path, order):
    # the slower crossing at the lowest level and the faster at the highest, written in both orders, with a
    # level between them that is neither the least nor the greatest value
    crossings = [("chain_crossing", f"{corner} vref_pos={pos}", value) for corner in chain_table.CORNERS
                 for pos, value in (order[0], (0.5, 40.0), order[1])]
    text = chain_table.table(chain_table.read(write(tmp_path / "values.csv", values(chain_crossing=crossings))))
    assert "   * - tt\n     - 30.0\n     - 12.0\n" in text and "40.0" not in text


def test_value_without_a_level_fails(tmp_path):
    crossings = [("chain_crossing", f"{corner} vin_conv=0.1", 30.0) for corner in chain_table.CORNERS]
    with pytest.raises(chain_table.TableError, match="no level"):
        chain_table.table(chain_table.read(write(tmp_path / "values.csv", values(chain_crossing=crossings))))


def test_two_values_at_one_level_fail(tmp_path):
    energies = [("chain_energy", f"{corner} vref_pos=0", value) for corner in chain_table.CORNERS
                for value in (11.0, 12.0)]
    with pytest.raises(chain_table.TableError, match="two values at one level"):
        chain_table.table(chain_table.read(write(tmp_path / "values.csv", values(chain_energy=energies))))


def test_missing_corner_fails(tmp_path):
    rows = [row for row in values() if not (row[0] == "chain_reset" and row[1].startswith("ss_hot"))]
    with pytest.raises(chain_table.TableError, match="chain_reset at ss_hot"):
        chain_table.table(chain_table.read(write(tmp_path / "values.csv", rows)))


def test_missing_file_and_garbled_value_fail(tmp_path):
    with pytest.raises(chain_table.TableError, match="can't read"):
        chain_table.read(tmp_path / "absent.csv")
    path = tmp_path / "values.csv"
    path.write_text('row,where,value,unit,netlist\nchain_reset,"tt vin_conv=0.0",abc,mV,layout\n')
    with pytest.raises(chain_table.TableError, match="unreadable record"):
        chain_table.read(path)
