Carlumo model: large-signal laws of the blocks at the regulator's operating point
* ---------------------------------------------------------------------------
* model_laws.sp -- block sweeps for the model card
* ---------------------------------------------------------------------------
* Run by carlumo.model in the run folder after model_blocks.sp, with the same
* oppoint.inc. Every sweep solves every fixture of its deck, so the fixtures
* of the small-signal runs stay in model_blocks.sp.

.include header.spice
.include cells.spice
.include oppoint.inc

* ---------------------------------------------------------------------------
* Signal path and power-down devices
* ---------------------------------------------------------------------------
* pass device over VSG and VSD
Vps_in    ps_vin   0        {vin_op}
Vps_sg    ps_vin   ps_vg    {vin_op - vg_op}
Vps_sd    ps_vin   ps_vout  {vin_op - vout_op}
xps       ps_vin   ps_vg  ps_vout  carlumo_pass

* second stage over VG, with V1 off (sink alone) and at its operating point
Vgs_in    gs_vin   0        {vin_op}
Vgs_bp    gs_vin   gs_vbp   {vin_op - vbp_op}
Vgs_bn    gs_vbn   0        {vbn_op}
Vgs_vg    gs_vg    0        {vg_op}
Vgs_v1a   gsa_v1   0        0
Vgs_v1b   gsb_v1   0        {v1_op}
Vgs_ma    gs_vg    gsa_vg   0
Vgs_mb    gs_vg    gsb_vg   0
xgsa      gs_vin   0  gsa_v1  gsa_vg  gs_vbn  gs_vbp  0  gs_vin  carlumo_gm2
xgsb      gs_vin   0  gsb_v1  gsb_vg  gs_vbn  gs_vbp  0  gs_vin  carlumo_gm2

* second stage over V1 with VG at its operating point: the input device's law from the
* mirror's output, and the V1 clamp from the current that it sources into V1
Vgd_in    gd_vin   0        {vin_op}
Vgd_bp    gd_vin   gd_vbp   {vin_op - vbp_op}
Vgd_bn    gd_vbn   0        {vbn_op}
Vgd_v1    gd_v1    0        {v1_op}
Vgd_vg    gd_vg    0        {vg_op}
xgd       gd_vin   0  gd_v1  gd_vg  gd_vbn  gd_vbp  0  gd_vin  carlumo_gm2

* pass-gate pull-up over its gate (ENI) and VG, with the stage off as with EN low
Vgo_in    go_vin   0        {vin_op}
Vgo_eni   go_eni   0        0
Vgo_vg    go_vg    0        {vg_op}
xgo       go_vin   0  0  go_vg  0  go_vin  go_vin  go_eni  carlumo_gm2

* first stage over VFB, with V1 at its operating point
Ves_in    es_vin   0        {vin_op}
Ves_bp    es_vin   es_vbp   {vin_op - vbp_op}
Ves_ref   es_vref  0        {vref_op}
Ves_fb    es_vfb   0        {vfb_op}
Ves_v1    es_v1    0        {v1_op}
xes       es_vin   0  es_vref  es_vfb  es_v1  es_vbp  carlumo_ea

* discharge over its gate (ENB) and VOUT, with the sink off as with EN low; a second copy
* with the discharge held off carries the string alone
Vdx_out   dx_vout  0        {vout_op}
Vdx_enb   dx_enb   0        0
Vdx_sw    dx_sw    0        {vin_op}
Vdy_out   dx_vout  dy_vout  0
xdx       dx_vout  dx_vfb  0  0  dx_enb  dx_sw  0  carlumo_div
xdy       dy_vout  dy_vfb  0  0  0       dx_sw  0  carlumo_div

* minimum-load sink over VOUT, with the discharge off
Vds_out   ds_vout  0        {vout_op}
Vds_bn    ds_vbn   0        {vbn_op}
Vds_sw    ds_sw    0        {vin_op}
xds       ds_vout  ds_vfb  0  ds_vbn  0  ds_sw  0  carlumo_div

* bias core over VIN, running with ENI on VIN
Vbz_in    bz_vin   0        {vin_op}
xbz       bz_vin   0  bz_vbp  bz_vbn  0  bz_vin  carlumo_bias

* Mf over its diode's current (VBN) and VSD, with V1 low so that the bleeder is off; V1 reaches
* the gate of Mf only through Cc, so it moves no DC current of Mf
Vcf_in    cf_vin   0        {vin_op}
Vcf_bn    cf_vbn   0        {vbn_op}
Vcf_v1    cf_v1    0        0
Vcf_vg    cf_vg    0        {vg_op}
Vcf_sd    cf_vin   cf_vout  {vin_op - vout_op}
xcf       cf_vin   0  cf_v1  cf_vg  cf_vout  cf_vbn  cf_vin  0  cf_vin  cf_vf  carlumo_comp

* bleeder over V1 and VOUT, with VIN on VOUT so that Mf carries nothing
Vbl_v1    bl_v1    0        {v1_op}
Vbl_out   bl_vout  0        {vout_op}
Ebl_in    bl_vin   0        bl_vout  0  1
Vbl_bn    bl_vbn   0        {vbn_op}
Vbl_vg    bl_vg    0        {vg_op}
xbl       bl_vin   0  bl_v1  bl_vg  bl_vout  bl_vbn  bl_vin  0  bl_vin  bl_vf  carlumo_comp

.control
set wr_singlescale
set wr_vecnames

* ---- Operating point ----
op
wrdata laws_op.dat v(xcf.vd) i(vcf_in)

* ---- Pass device law ----
dc vps_sg 0.2 $&vin_op 0.02 vps_sd 0.02 0.9 0.02
wrdata blocks_pass_law.dat v(ps_vin,ps_vg) v(ps_vin,ps_vout) i(vps_sd)

* ---- Second-stage laws ----
dc vgs_vg 0 $&vin_op 0.01
wrdata blocks_gm2_law.dat i(vgs_ma) i(vgs_mb)

* ---- Input device and V1 clamp of the second stage ----
dc vgd_v1 0 $&vin_op 0.005
wrdata blocks_drive_law.dat i(vgd_vg) i(vgd_v1) v(xgd.nd)

* ---- Pass-gate pull-up ----
let gate_step = vin_op / 9
dc vgo_vg 0 $&vin_op 0.05 vgo_eni 0 $&vin_op $&gate_step
wrdata blocks_pullup_law.dat v(go_vin,go_eni) v(go_vin,go_vg) i(vgo_vg)

* ---- First-stage limit ----
let fb_low = vfb_op - 0.3
let fb_high = vfb_op + 0.3
dc ves_fb $&fb_low $&fb_high 0.005
wrdata blocks_ea_law.dat i(ves_v1)

* ---- Discharge ----
let gate_step = vin_op / 9
dc vdx_out 0 $&vin_op 0.05 vdx_enb 0 $&vin_op $&gate_step
wrdata blocks_discharge_law.dat v(dx_enb) v(dx_vout) i(vdx_out) i(vdy_out)

* ---- Minimum-load sink ----
dc vds_out 0 $&vout_op 0.01
wrdata blocks_sink_law.dat i(vds_out)

* ---- Bias core against VIN ----
* Swept up from VSS, so the core leaves its zero state through its own start-up.
dc vbz_in 0 $&vin_op 0.01
wrdata blocks_bias_law.dat i(vbz_in)

* ---- Mf law ----
let bn_low = vbn_op - 0.1
let bn_high = vbn_op + 0.1
let sd_low = vin_op - vout_op - 0.15
let sd_high = vin_op - vout_op + 0.15
dc vcf_bn $&bn_low $&bn_high 0.005 vcf_sd $&sd_low $&sd_high 0.01
wrdata blocks_mf_law.dat v(cf_vin,xcf.vd) v(cf_vin,cf_vout) i(vcf_sd)

* ---- Bleeder law ----
let bl_low = vout_op - 0.15
let bl_high = vout_op + 0.15
dc vbl_v1 0 $&vin_op 0.01 vbl_out $&bl_low $&bl_high 0.05
wrdata blocks_bleeder_law.dat v(bl_v1) v(bl_vout) i(vbl_out)
.endc

.end
