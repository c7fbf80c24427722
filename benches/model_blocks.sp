Carlumo model: each block alone at the regulator's operating point
* ---------------------------------------------------------------------------
* model_blocks.sp -- block fixtures for the model card
* ---------------------------------------------------------------------------
* Run by carlumo.model in the run folder. oppoint.inc holds the node voltages
* of the extracted regulator at the reference load and range A. Every fixture
* forces the block's ports at those voltages, and one port of each copy carries
* the AC drive. VBP rides on VIN, as its diode in the bias core holds it, and
* VBN is held, except in the copies driven on them. The power-down inputs sit at their running levels (ENB at VSS, ENI at VIN) except
* in the fixtures of the power-down devices.

.include header.spice
.include cells.spice
.include oppoint.inc

* ---------------------------------------------------------------------------
* Error amplifier: drive on VFB, VIN, V1 and VBP
* ---------------------------------------------------------------------------
Vea1_in   ea1_vin  0        {vin_op}
Vea1_bp   ea1_vin  ea1_vbp  {vin_op - vbp_op}
Vea1_ref  ea1_vref 0        {vref_op}
Vea1_fb   ea1_vfb  0        {vfb_op}  ac 1
Vea1_v1   ea1_v1   0        {v1_op}
xea1      ea1_vin  0  ea1_vref  ea1_vfb  ea1_v1  ea1_vbp  carlumo_ea

Vea2_in   ea2_vin  0        {vin_op}  ac 1
Vea2_bp   ea2_vin  ea2_vbp  {vin_op - vbp_op}
Vea2_ref  ea2_vref 0        {vref_op}
Vea2_fb   ea2_vfb  0        {vfb_op}
Vea2_v1   ea2_v1   0        {v1_op}
xea2      ea2_vin  0  ea2_vref  ea2_vfb  ea2_v1  ea2_vbp  carlumo_ea

Vea3_in   ea3_vin  0        {vin_op}
Vea3_bp   ea3_vin  ea3_vbp  {vin_op - vbp_op}
Vea3_ref  ea3_vref 0        {vref_op}
Vea3_fb   ea3_vfb  0        {vfb_op}
Vea3_v1   ea3_v1   0        {v1_op}   ac 1
xea3      ea3_vin  0  ea3_vref  ea3_vfb  ea3_v1  ea3_vbp  carlumo_ea

Vea4_in   ea4_vin  0        {vin_op}
Vea4_bp   ea4_vin  ea4_vbp  {vin_op - vbp_op}  ac -1
Vea4_ref  ea4_vref 0        {vref_op}
Vea4_fb   ea4_vfb  0        {vfb_op}
Vea4_v1   ea4_v1   0        {v1_op}
xea4      ea4_vin  0  ea4_vref  ea4_vfb  ea4_v1  ea4_vbp  carlumo_ea

* ---------------------------------------------------------------------------
* Second stage: drive on V1, VIN, VG and VBN
* ---------------------------------------------------------------------------
Vg1_in    g1_vin   0        {vin_op}
Vg1_bp    g1_vin   g1_vbp   {vin_op - vbp_op}
Vg1_bn    g1_vbn   0        {vbn_op}
Vg1_v1    g1_v1    0        {v1_op}   ac 1
Vg1_vg    g1_vg    0        {vg_op}
xg1       g1_vin   0  g1_v1  g1_vg  g1_vbn  g1_vbp  0  g1_vin  carlumo_gm2

Vg2_in    g2_vin   0        {vin_op}  ac 1
Vg2_bp    g2_vin   g2_vbp   {vin_op - vbp_op}
Vg2_bn    g2_vbn   0        {vbn_op}
Vg2_v1    g2_v1    0        {v1_op}
Vg2_vg    g2_vg    0        {vg_op}
xg2       g2_vin   0  g2_v1  g2_vg  g2_vbn  g2_vbp  0  g2_vin  carlumo_gm2

Vg3_in    g3_vin   0        {vin_op}
Vg3_bp    g3_vin   g3_vbp   {vin_op - vbp_op}
Vg3_bn    g3_vbn   0        {vbn_op}
Vg3_v1    g3_v1    0        {v1_op}
Vg3_vg    g3_vg    0        {vg_op}   ac 1
xg3       g3_vin   0  g3_v1  g3_vg  g3_vbn  g3_vbp  0  g3_vin  carlumo_gm2

Vg4_in    g4_vin   0        {vin_op}
Vg4_bp    g4_vin   g4_vbp   {vin_op - vbp_op}
Vg4_bn    g4_vbn   0        {vbn_op}  ac 1
Vg4_v1    g4_v1    0        {v1_op}
Vg4_vg    g4_vg    0        {vg_op}
xg4       g4_vin   0  g4_v1  g4_vg  g4_vbn  g4_vbp  0  g4_vin  carlumo_gm2

* ---------------------------------------------------------------------------
* Pass device: drive on VG and VOUT
* ---------------------------------------------------------------------------
Vp1_in    p1_vin   0        {vin_op}
Vp1_vg    p1_vg    0        {vg_op}   ac 1
Vp1_out   p1_vout  0        {vout_op}
xp1       p1_vin   p1_vg  p1_vout  carlumo_pass

Vp2_in    p2_vin   0        {vin_op}
Vp2_vg    p2_vg    0        {vg_op}
Vp2_out   p2_vout  0        {vout_op} ac 1
xp2       p2_vin   p2_vg  p2_vout  carlumo_pass

* ---------------------------------------------------------------------------
* Compensation and Mf: drive on V1, VIN, VOUT and VG
* ---------------------------------------------------------------------------
Vc1_in    c1_vin   0        {vin_op}
Vc1_bn    c1_vbn   0        {vbn_op}
Vc1_v1    c1_v1    0        {v1_op}   ac 1
Vc1_vg    c1_vg    0        {vg_op}
Vc1_out   c1_vout  0        {vout_op}
xc1       c1_vin   0  c1_v1  c1_vg  c1_vout  c1_vbn  c1_vin  0  c1_vin  c1_vf  carlumo_comp

Vc2_in    c2_vin   0        {vin_op}  ac 1
Vc2_bn    c2_vbn   0        {vbn_op}
Vc2_v1    c2_v1    0        {v1_op}
Vc2_vg    c2_vg    0        {vg_op}
Vc2_out   c2_vout  0        {vout_op}
xc2       c2_vin   0  c2_v1  c2_vg  c2_vout  c2_vbn  c2_vin  0  c2_vin  c2_vf  carlumo_comp

Vc3_in    c3_vin   0        {vin_op}
Vc3_bn    c3_vbn   0        {vbn_op}
Vc3_v1    c3_v1    0        {v1_op}
Vc3_vg    c3_vg    0        {vg_op}
Vc3_out   c3_vout  0        {vout_op} ac 1
xc3       c3_vin   0  c3_v1  c3_vg  c3_vout  c3_vbn  c3_vin  0  c3_vin  c3_vf  carlumo_comp

Vc4_in    c4_vin   0        {vin_op}
Vc4_bn    c4_vbn   0        {vbn_op}
Vc4_v1    c4_v1    0        {v1_op}
Vc4_vg    c4_vg    0        {vg_op}   ac 1
Vc4_out   c4_vout  0        {vout_op}
xc4       c4_vin   0  c4_v1  c4_vg  c4_vout  c4_vbn  c4_vin  0  c4_vin  c4_vf  carlumo_comp

* ---------------------------------------------------------------------------
* Divider and sink: drive on VOUT at tap A and tap B, and on VBN
* ---------------------------------------------------------------------------
Vd1_out   d1_vout  0        {vout_op} ac 1
Vd1_bn    d1_vbn   0        {vbn_op}
Vd1_sw    d1_sw    0        {vin_op}
xd1       d1_vout  d1_vfb  0  d1_vbn  0  d1_sw  0  carlumo_div

Vd2_out   d2_vout  0        {vout_op} ac 1
Vd2_bn    d2_vbn   0        {vbn_op}
Vd2_sw    d2_sw    0        {vin_op}
xd2       d2_vout  d2_vfb  0  d2_vbn  0  0  d2_sw  carlumo_div

Vd3_out   d3_vout  0        {vout_op}
Vd3_bn    d3_vbn   0        {vbn_op}  ac 1
Vd3_sw    d3_sw    0        {vin_op}
xd3       d3_vout  d3_vfb  0  d3_vbn  0  d3_sw  0  carlumo_div

* ---------------------------------------------------------------------------
* Bias core
* ---------------------------------------------------------------------------
Vbs_in    bs_vin   0        {vin_op}
xbs       bs_vin   0  bs_vbp  bs_vbn  0  bs_vin  carlumo_bias

* ---------------------------------------------------------------------------
* Ripple injector: drive on VIN, VG and VF, each copy fed by a bias core of its own
* ---------------------------------------------------------------------------
* Each bias core has a supply source of its own carrying the same drive, so that
* the injector's current from VIN is read apart from it.
Vi1_in    i1_vin   0        {vin_op}  ac 1
Vi1_bs    i1_bsin  0        {vin_op}  ac 1
Vi1_vg    i1_vg    0        {vg_op}
Vi1_vf    i1_vf    0        {vf_op}
xi1b      i1_bsin  0  i1_vbp  i1_vbn  0  i1_bsin  carlumo_bias
xi1       i1_vin   0  i1_vg  i1_vf  i1_vbn  carlumo_psr

Vi2_in    i2_vin   0        {vin_op}
Vi2_vg    i2_vg    0        {vg_op}   ac 1
Vi2_vf    i2_vf    0        {vf_op}
xi2b      i2_vin   0  i2_vbp  i2_vbn  0  i2_vin  carlumo_bias
xi2       i2_vin   0  i2_vg  i2_vf  i2_vbn  carlumo_psr

Vi3_in    i3_vin   0        {vin_op}
Vi3_vg    i3_vg    0        {vg_op}
Vi3_vf    i3_vf    0        {vf_op}   ac 1
xi3b      i3_vin   0  i3_vbp  i3_vbn  0  i3_vin  carlumo_bias
xi3       i3_vin   0  i3_vg  i3_vf  i3_vbn  carlumo_psr

.control
set wr_singlescale
set wr_vecnames

* ---- Operating points ----
op
wrdata blocks_op.dat i(vd1_out) i(vea1_in) i(vg1_in) i(vbs_in) v(bs_vbn) i(vi1_in) v(xi1.z) v(i1_vbn)

* ---- Small signal ----
ac dec 10 100 10meg
wrdata blocks_ea.dat i(vea1_v1) i(vea2_v1) i(vea3_v1) i(vea1_fb)
wrdata blocks_gm2.dat i(vg1_vg) i(vg1_v1) i(vg2_vg) i(vg3_vg)
wrdata blocks_pass.dat i(vp1_vg) i(vp1_out) i(vp2_vg) i(vp2_out)
wrdata blocks_comp.dat i(vc1_v1) i(vc1_out) v(c1_vf) v(c2_vf) v(c3_vf) i(vc4_vg)
wrdata blocks_div.dat i(vd1_out) v(d1_vfb) v(d2_vfb)
wrdata blocks_bias.dat v(i1_vbn) v(i1_vbp) i(vea4_v1) i(vg4_vg) i(vd3_out)

* ---- Injector up to its corner and beyond ----
ac dec 20 10k 1g
wrdata blocks_psr.dat i(vi1_vg) i(vi1_vf) i(vi2_vg) i(vi3_vf)
.endc

.end
