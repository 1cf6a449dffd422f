* komet_lna RF input ESD testbench
* ==============================================================================
* esd_rfin.sp  RFIN pulses against each rail, unpowered
* ==============================================================================
* Four unpowered parts each take one 1.33 A pulse (2 kV HBM peak) with 10 ns
* edges and 100 ns top, into or out of RFIN against one rail with the other
* rail floating. No supply is applied, so the deck does not use vdd.

.include ../cells/komet_lna.sp

* ------------------------------------------------------------------------------
* RFIN against VSS, VDD floating
* ------------------------------------------------------------------------------
* Positive: pfet junction into VDD, then the clamp. Negative: nfet junction.
xpos_vss  pvs_in  pvs_out  pvs_iref  0 0 0 0  pvs_vdd  0  komet_lna
ipos_vss  0       pvs_in   pwl(0 0 10n 1.33 110n 1.33 120n 0)
rpvs_out  pvs_out  0       50
rpvs_iref pvs_iref 0       1g
rpvs_vdd  pvs_vdd  0       1g

xneg_vss  nvs_in  nvs_out  nvs_iref  0 0 0 0  nvs_vdd  0  komet_lna
ineg_vss  nvs_in  0        pwl(0 0 10n 1.33 110n 1.33 120n 0)
rnvs_out  nvs_out  0       50
rnvs_iref nvs_iref 0       1g
rnvs_vdd  nvs_vdd  0       1g

* ------------------------------------------------------------------------------
* RFIN against VDD, VSS floating
* ------------------------------------------------------------------------------
* Positive: pfet junction. Negative: the clamp's body diode, then the nfet
* junction.
xpos_vdd  pvd_in  pvd_out  pvd_iref  pvd_vss pvd_vss pvd_vss pvd_vss  0  pvd_vss  komet_lna
ipos_vdd  0       pvd_in   pwl(0 0 10n 1.33 110n 1.33 120n 0)
rpvd_out  pvd_out  pvd_vss  50
rpvd_iref pvd_iref pvd_vss  1g
rpvd_vss  pvd_vss  0        1g

xneg_vdd  nvd_in  nvd_out  nvd_iref  nvd_vss nvd_vss nvd_vss nvd_vss  0  nvd_vss  komet_lna
ineg_vdd  nvd_in  0        pwl(0 0 10n 1.33 110n 1.33 120n 0)
rnvd_out  nvd_out  nvd_vss  50
rnvd_iref nvd_iref nvd_vss  1g
rnvd_vss  nvd_vss  0        1g

.save v(xpos_vss.gate) v(xpos_vss.source) v(xneg_vss.gate) v(xneg_vss.source)
.save v(xpos_vdd.gate) v(xpos_vdd.source) v(xneg_vdd.gate) v(xneg_vdd.source)
.save v(pvs_in) v(nvs_in) v(pvd_in) v(nvd_in) v(pvd_vss) v(nvd_vss)
.option method=gear
* The run stops on the flat top, where the peak is, because the kit junction
* model fails to converge on the falling edge at this current.
.tran 0.1n 105n

.control
run

* RFIN pulses: pad against the grounded rail, and gate-source of M1
let pad_pos_vss = vecmax(v(pvs_in))
let pad_neg_vss = vecmax(-v(nvs_in))
let pad_pos_vdd = vecmax(v(pvd_in))
let pad_neg_vdd = vecmax(-v(nvd_in))
let gate_pos_vss = vecmax(abs(v(xpos_vss.gate) - v(xpos_vss.source)))
let gate_neg_vss = vecmax(abs(v(xneg_vss.gate) - v(xneg_vss.source)))
let gate_pos_vdd = vecmax(abs(v(xpos_vdd.gate) - v(xpos_vdd.source)))
let gate_neg_vdd = vecmax(abs(v(xneg_vdd.gate) - v(xneg_vdd.source)))
let gate_peak = vecmax(gate_pos_vss)
if gate_neg_vss > gate_peak
  let gate_peak = gate_neg_vss
end
if gate_pos_vdd > gate_peak
  let gate_peak = gate_pos_vdd
end
if gate_neg_vdd > gate_peak
  let gate_peak = gate_neg_vdd
end
echo "rfin_pad_pos_vss_v = $&pad_pos_vss"
echo "rfin_pad_neg_vss_v = $&pad_neg_vss"
echo "rfin_pad_pos_vdd_v = $&pad_pos_vdd"
echo "rfin_pad_neg_vdd_v = $&pad_neg_vdd"
echo "rfin_gate_pos_vss_v = $&gate_pos_vss"
echo "rfin_gate_neg_vss_v = $&gate_neg_vss"
echo "rfin_gate_pos_vdd_v = $&gate_pos_vdd"
echo "rfin_gate_neg_vdd_v = $&gate_neg_vdd"
echo "rfin_gate_peak_v = $&gate_peak"
.endc

.end
