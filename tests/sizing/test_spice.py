# ngspice log reading tests

import pytest

from sizing import spice

TABLE = """Index   frequency       inoise_spectrum
--------------------------------------------------------------------------------
0\t1.000000e+03\t7.980114e-08\t
1\t1.258925e+03\t7.112814e-08\t
2\t1.584893e+03\t6.339897e-08\t
"""


def test_figures_read_name_value_lines():
    values = spice.figures("gm = 1.5e-3\nnoise at 1 MHz\ncgg = 2e-13\n", required=("gm", "cgg"))
    assert values == {"gm": 1.5e-3, "cgg": 2e-13}


def test_missing_figure_fails():
    with pytest.raises(spice.SimulationError, match="no cgg"):
        spice.figures("gm = 1.5e-3\n", required=("gm", "cgg"))


def test_spectrum_reads_whole_table():
    frequencies, values = spice.spectrum(TABLE, "inoise_spectrum", 3)
    assert frequencies == [1e3, 1.258925e3, 1.584893e3]
    assert values[2] == 6.339897e-08


def test_log_without_table_fails():
    with pytest.raises(spice.SimulationError, match="0 tables"):
        spice.spectrum("gm = 1e-3\n", "inoise_spectrum", 3)


def test_truncated_table_fails():
    with pytest.raises(spice.SimulationError, match="2 rows, not 3"):
        spice.spectrum(TABLE.rsplit("\n", 2)[0] + "\n", "inoise_spectrum", 3)


def test_garbled_row_fails():
    with pytest.raises(spice.SimulationError, match="garbled"):
        spice.spectrum(TABLE.replace("6.339897e-08", "6.33x897e-08"), "inoise_spectrum", 3)


def test_falling_frequency_fails():
    with pytest.raises(spice.SimulationError, match="garbled"):
        spice.spectrum(TABLE.replace("1.584893e+03", "1.000000e+03"), "inoise_spectrum", 3)
