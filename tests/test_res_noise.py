# ==============================================================================
# test_res_noise.py  thermal noise of the sky130 high-po resistor
# ==============================================================================

import pytest

from komet_lna.measure import read_figures, read_wrdata

BOLTZMANN = 1.380649e-23    # J/K
TEMP_K    = 298.15          # .temp 25
BIAS_A    = 10e-6


def test_res_high_po_has_full_thermal_noise(run_ngspice, pdk_library, tmp_path):
    # The bias resistors of the macro rely on the kit modelling 4kTR noise. A
    # model update that drops the noise of the head or the body would fail here.
    log = run_ngspice(f"""high-po resistor thermal noise
.lib {pdk_library} tt
.temp 25
ibias 0 top dc {BIAS_A} ac 1
xres  top 0 0 sky130_fd_pr__res_high_po w=1 l=20
.control
set num_threads=1
op
let r_ohm = v(top) / {BIAS_A}
print r_ohm
noise v(top) ibias dec 1 1k 100k
setplot noise1
wrdata {tmp_path}/noise.txt onoise_spectrum
.endc
.end
""", spiceinit=["set ngbehavior=hsa", "set num_threads=1"])

    r_ohm = read_figures(log)["r_ohm"]
    assert 1e3 < r_ohm < 1e5

    onoise = read_wrdata(tmp_path / "noise.txt", ["onoise_spectrum"])["onoise_spectrum"]
    assert len(onoise) == 3
    thermal = 4.0 * BOLTZMANN * TEMP_K * r_ohm
    assert onoise**2 / thermal == pytest.approx([1.0] * 3, rel=0.02)
