* komet_lna RF input ESD estimate
* ==============================================================================
* esd_rfin.sp  clamp path at the RFIN current, junction drop estimated
* ==============================================================================
* No compact model of the kit gives a junction's voltage at an ampere: the
* MOS junctions sit behind fixed 50 ohm body resistors, and the diode cards
* roll off far below it. The deck therefore simulates only the clamp path,
* 1.33 A (2 kV HBM peak) into the unpowered VDD of the macro with its drawn
* clamp and computed rails, and adds the forward drop of the junction that
* the pulse crosses, estimated from the drawn junctions. Every gate figure it
* prints is an estimate. No supply is applied, so the deck does not use vdd.

.include ../cells/komet_lna.sp

xdut     RFIN  RFOUT  IREF  TRIM0  TRIM1  TRIM2  TRIM3  EN  LOWGAIN  VDD  0  komet_lna

* 1.33 A into VDD, 10 ns edges and 100 ns top
ipulse   0       VDD     pwl(0 0 10n 1.33 110n 1.33 120n 0)

* RF ports and control pins, as in the esd bench
cblock   RFIN    SOURCE  22p
rsource  SOURCE  0       50
rload    RFOUT   0       50
iref     IREF    0       0
rbleed   IREF    0       1g
rtrim0   TRIM0   0       1k
rtrim1   TRIM1   0       1k
rtrim2   TRIM2   0       1k
rtrim3   TRIM3   0       1k
ren      EN      0       1k
rlowgain LOWGAIN 0       1k

* ------------------------------------------------------------------------------
* Junction estimate
* ------------------------------------------------------------------------------
* Lower bound of each junction's forward drop at 1.33 A: a 0.6 V knee, the
* licon cuts on both sides of the junction (its PAD diffusion and the taps
* of its well or substrate) and the metal from the PAD plate to the clamp's
* sheets, at the resistances of the kit's Magic technology file (extract
* section: pdc and psc 585, ndc and nsc 185, mcon 9.3, via1 4.5, via2 and
* via3 3.41 ohm a cut). The counts are those drawn in
* layout/lna_esd_diodes.tcl, read from the GDS. The sheet terms are the tap
* stripes' metal1, fed from both ends, and the metal2 and metal3 collectors.
* Spreading in the well and substrate is left out, so the true drop is
* higher.
.csparam i_zap       = 1.33
.csparam v_knee      = 0.6
.csparam r_pdc       = 585
.csparam r_ndc       = 185
.csparam r_mcon      = 9.3
.csparam r_via1      = 4.5
.csparam r_via2      = 3.41
.csparam r_via3      = 3.41

* pfet, PAD p+ into the n-well, out through its n+ taps to VDD
.csparam p_pad_licon = 174
.csparam p_tap_licon = 304
.csparam p_pad_mcon  = 162
.csparam p_pad_via1  = 186
.csparam p_pad_via2  = 144
.csparam p_pad_via3  = 465
.csparam p_tap_mcon  = 176
.csparam p_rail_via1 = 150
.csparam p_rail_via2 = 139
.csparam p_sheet     = 0.11

* nfet, VSS p+ taps into the substrate, out through the PAD n+
.csparam n_pad_licon = 138
.csparam n_tap_licon = 268
.csparam n_pad_mcon  = 132
.csparam n_pad_via1  = 150
.csparam n_pad_via2  = 114
.csparam n_pad_via3  = 418
.csparam n_tap_mcon  = 152
.csparam n_rail_via1 = 144
.csparam n_rail_via2 = 225
.csparam n_sheet     = 0.10

* Oxide limit of M1: 10 MV/cm over the kit's 4.148 nm (nfet_01v8 toxe)
.csparam v_oxide     = 4.15

.save v(VDD)
.option method=gear
.tran 0.1n 200n

.control
run
meas tran clamp_path  max v(VDD)  from=0  to=200n

* contacts and metal of each junction, ohm
let metal_p = r_via3/p_pad_via3 + r_via2/p_pad_via2 + r_via1/p_pad_via1 + r_mcon/p_pad_mcon + r_mcon/p_tap_mcon + r_via1/p_rail_via1 + r_via2/p_rail_via2 + p_sheet
let metal_n = r_via3/n_pad_via3 + r_via2/n_pad_via2 + r_via1/n_pad_via1 + r_mcon/n_pad_mcon + r_mcon/n_tap_mcon + r_via1/n_rail_via1 + r_via2/n_rail_via2 + n_sheet
let contact_p = r_pdc/p_pad_licon + r_ndc/p_tap_licon
let contact_n = r_ndc/n_pad_licon + r_pdc/n_tap_licon
let junction_p = v_knee + i_zap * (contact_p + metal_p)
let junction_n = v_knee + i_zap * (contact_n + metal_n)

* Positive pulse to VSS: pfet junction into VDD, then the clamp; M1's gate
* follows RFIN and its source sits at VSS. Negative pulse to VDD: the clamp,
* then the nfet junction out of VSS; M1 sees the junction alone.
* The low-gain path's switches (lna_lowgain) hang on GATE behind 3.6 pF,
* against about 0.1 pF of their own junctions to VSS, and their gates sit
* at VSS through 19 kohm, so their oxide sees at most GATE's own voltage to
* VSS, which the same estimate bounds.
let gate_pos_vss_est = clamp_path + junction_p
let gate_neg_vdd_est = junction_n
let gate_peak_est = gate_pos_vss_est
if gate_neg_vdd_est > gate_peak_est
  let gate_peak_est = gate_neg_vdd_est
end
let oxide_margin_est = v_oxide - gate_peak_est
echo "rfin_clamp_path_v = $&clamp_path"
echo "rfin_contact_p_ohm = $&contact_p"
echo "rfin_metal_p_ohm = $&metal_p"
echo "rfin_contact_n_ohm = $&contact_n"
echo "rfin_metal_n_ohm = $&metal_n"
echo "rfin_junction_p_est_v = $&junction_p"
echo "rfin_junction_n_est_v = $&junction_n"
echo "rfin_gate_pos_vss_est_v = $&gate_pos_vss_est"
echo "rfin_gate_neg_vdd_est_v = $&gate_neg_vdd_est"
echo "rfin_gate_peak_est_v = $&gate_peak_est"
echo "rfin_lowgain_switch_est_v = $&gate_pos_vss_est"
echo "rfin_oxide_margin_est_v = $&oxide_margin_est"
.endc

.end
