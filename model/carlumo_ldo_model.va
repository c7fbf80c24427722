// ---------------------------------------------------------------------------
// carlumo_ldo_model.va -- behavioural model of the Carlumo regulator
// ---------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module carlumo_ldo_model(VIN, VOUT, VREF, VSS, EN, RANGE);
    inout VIN, VOUT, VREF, VSS, EN, RANGE;
    electrical VIN, VOUT, VREF, VSS, EN, RANGE;
    electrical V1, VG, VF, FB, VS, ZG, ZF;

    // ---- Operating point of the card ----
    parameter real vin0   = 1.8;
    parameter real vref0  = 0.5;
    parameter real vfb0   = 0.5;
    parameter real v10    = 0.6;
    parameter real vg0    = 1.0;
    parameter real vdiode = 0.6;          // VIN less the diode of Mf

    // ---- Pin inverters, levels as shares of VIN ----
    parameter real ven  = 0.5;
    parameter real wen  = 0.01;
    parameter real vrng = 0.5;
    parameter real wrng = 0.01;

    // ---- Bias core against VIN, as a share of its current at vin0 ----
    parameter real vbias = 1.2;
    parameter real wbias = 0.1;

    // ---- Branches from VIN besides the signal path ----
    parameter real ibias  = 10e-6;        // bias core
    parameter real itail  = 10e-6;        // first-stage tail
    parameter real iclamp = 1e-6;         // bias of the V1 clamp
    parameter real idiode = 5e-6;         // diode of Mf
    parameter real ipsr   = 0.0;          // ripple injector

    // ---- First stage ----
    parameter real gm1   = 20e-6;
    parameter real gcm   = 0.0;
    parameter real go1   = 10e-9;
    parameter real c1    = 50e-15;
    parameter real ilim1 = 10e-6;         // largest output current

    // ---- V1 clamp: follower from VIN below a knee ----
    parameter real gk = 1e-3;
    parameter real vk = 0.5;
    parameter real wk = 0.01;

    // ---- Second stage: input device, mirror from VIN, sink to VSS ----
    parameter real isx  = 1e-5;
    parameter real vtx  = 0.5;
    parameter real nx   = 1.3;
    parameter real sigx = 0.0;
    parameter real thx  = 0.0;
    parameter real lamx = 0.0;
    parameter real vdx  = 1.0;            // VDS of the input device at v10
    parameter real vm2  = 0.1;
    parameter real lm2  = 0.1;
    parameter real is2  = 2e-6;
    parameter real vs2  = 0.1;
    parameter real ls2  = 0.05;
    parameter real ksn  = 0.0;            // share of the sink per volt of VIN, through VBN
    parameter real cgin = 10e-15;         // VG to VIN, besides the pass device
    parameter real cgss = 10e-15;         // VG to VSS

    // ---- Pass-gate pull-up, on with EN low ----
    parameter real isu  = 1e-4;
    parameter real vtu  = 0.5;
    parameter real nu   = 1.3;
    parameter real sigu = 0.0;
    parameter real thu  = 0.0;
    parameter real lamu = 0.0;

    // ---- Pass device ----
    parameter real isp  = 1e-3;
    parameter real vtp  = 0.5;
    parameter real np   = 1.3;
    parameter real sigp = 0.0;
    parameter real thp  = 0.0;
    parameter real lamp = 0.0;
    parameter real cgs  = 1e-12;
    parameter real cgd  = 0.1e-12;
    parameter real cdb  = 0.1e-12;

    // ---- Feedforward device Mf and its gate network ----
    parameter real isf  = 1e-4;
    parameter real vtf  = 0.5;
    parameter real nf   = 1.3;
    parameter real sigf = 0.0;
    parameter real thf  = 0.0;
    parameter real lamf = 0.0;
    parameter real cc   = 1.8e-12;
    parameter real rb   = 1.2e6;
    parameter real cgsf = 0.3e-12;
    parameter real cgdf = 0.05e-12;

    // ---- Miller capacitors ----
    parameter real cm1 = 6.7e-12;
    parameter real cm2 = 5e-12;

    // ---- Bleeder XMB from VOUT, gate on V1 ----
    parameter real isb  = 1e-5;
    parameter real vtb  = 0.5;
    parameter real nb   = 1.3;
    parameter real sigb = 0.0;
    parameter real thb  = 0.0;
    parameter real lamb = 0.0;

    // ---- Divider, minimum-load sink and discharge ----
    parameter real betaa = 5.0 / 13.0;
    parameter real betab = 5.0 / 14.0;
    parameter real gdiv  = 4e-6;
    parameter real cff   = 0.45e-12;      // VFB to VOUT
    parameter real cfb   = 0.3e-12;       // VFB to VSS, with the first stage's input
    parameter real isink = 44e-6;
    parameter real vsk   = 0.1;           // knee of the sink
    parameter real ksk   = 0.0;           // share of the sink per volt of VIN, through VBN
    parameter real isd   = 1e-4;
    parameter real vtd   = 0.5;
    parameter real nd    = 1.3;
    parameter real sigd  = 0.0;
    parameter real thd   = 0.0;
    parameter real lamd  = 0.0;

    // ---- Supply injection into VG and VF, fitted from carlumo_psr ----
    // The sensed slope drives each output node (ZG, ZF), which is held to VIN by a
    // conductance and reaches its gate through a capacitor. Zero capacitance leaves it out;
    // a zero corner makes the sense an ideal differentiator.
    parameter real cpsg = 0.0;            // sense copied into ZG
    parameter real cpsf = 0.0;            // sense copied into ZF
    parameter real fpsr = 0.0;            // corner of the sense
    parameter real cpyg = 0.0;            // ZG to VG
    parameter real gpzg = 1e-6;           // ZG to VIN
    parameter real cpzg = 0.0;            // ZG to VSS
    parameter real cpyf = 0.0;            // ZF to VF
    parameter real gpzf = 1e-6;           // ZF to VIN
    parameter real cpzf = 0.0;            // ZF to VSS

    real ut, vin, vout, vfb, vsg, vsd, vsgf, vdsx, ip, ifw, imir, isnk, ibl;
    real imin, enable, supply, on, upper, beta, drive, shape0, error1, irail1, irailg, tpsr;

    analog function real soft;
        input x;
        real x;
        begin
            if (x > 40)
                soft = x;
            else
                soft = ln(1 + exp(x));
        end
    endfunction

    // EKV interpolation of one MOSFET with source on bulk: weak to strong inversion,
    // triode to saturation, with drain-induced lowering, mobility loss and length modulation.
    // The modulation takes a rounded |VDS|, so that a reversed device keeps its sign.
    analog function real mos;
        input vgs, vds, is, vt, n, sig, th, lam, ut;
        real vgs, vds, is, vt, n, sig, th, lam, ut;
        real vp, forward, reverse;
        begin
            vp      = (vgs - vt + sig * vds) / n;
            forward = soft(vp / (2 * ut));
            reverse = soft((vp - vds) / (2 * ut));
            mos = is * (forward * forward - reverse * reverse)
                  / (1 + th * 2 * ut * forward) * (1 + lam * sqrt(vds * vds + 1e-4));
        end
    endfunction

    // VIN as the bias core's switch sees it, rounded onto a flat 0.1 V below vin0
    analog function real level;
        input v, top;
        real v, top;
        begin
            level = top - 0.1 - 0.01 * soft((top - 0.1 - v) / 0.01);
        end
    endfunction

    // Zero up to the rail, then a parabola over one width and a line beyond,
    // so the current and its slope are continuous.
    analog function real beyond;
        input x;
        real x;
        begin
            if (x <= 0)
                beyond = 0;
            else if (x < 1)
                beyond = 0.5 * x * x;
            else
                beyond = x - 0.5;
        end
    endfunction

    // current into a node beyond a rail, none within the rails
    analog function real clamp;
        input v, low, high, imax, width;
        real v, low, high, imax, width;
        begin
            clamp = imax * (beyond((v - high) / width) - beyond((low - v) / width));
        end
    endfunction

    analog begin
        ut   = $vt;
        vin  = V(VIN, VSS);
        vout = V(VOUT, VSS);

        // ---- Pins and bias ----
        // Each inverter chain switches at a share of VIN, over a width fitted at vin0. The
        // stages carry current only once the bias core runs, which takes most of a volt of
        // VIN, so nothing is on at the start of a supply ramp.
        enable = 0.5 * (1 + tanh((V(EN, VSS) - ven * vin) / (wen * vin0)));
        // The share is held flat from 0.1 V below vin0 up, because the bias core's own supply
        // ripple reaches the stages through VBN and VBP (ksn, ksk, gcm) and must not be taken
        // twice through every branch that carries the share.
        supply = (1 + tanh((level(vin, vin0) - vbias) / wbias))
                 / (1 + tanh((level(vin0, vin0) - vbias) / wbias));
        on     = enable * supply;
        upper  = 0.5 * (1 + tanh((V(RANGE, VSS) - vrng * vin) / (wrng * vin0)));
        beta   = betaa + upper * (betab - betaa);

        // ---- Divider ----
        // The tap is a node of its own, so the capacitance across the upper part and at the
        // tap shape both the loop and the change of range.
        I(VOUT, FB) <+ gdiv / (1 - beta) * V(VOUT, FB) + cff * ddt(V(VOUT, FB));
        I(FB, VSS)  <+ gdiv / beta * V(FB, VSS) + cfb * ddt(V(FB, VSS));
        vfb = V(FB, VSS);

        // ---- First stage at V1 ----
        // With EN low the stage carries nothing and its output conductance takes V1 to VSS.
        error1 = (vfb - vfb0) - (V(VREF, VSS) - vref0);
        I(V1, VSS) <+ on * (-ilim1 * tanh(gm1 * error1 / ilim1) - gcm * (vin - vin0))
                      + go1 * (V(V1, VSS) - on * v10) + c1 * ddt(V(V1, VSS));
        I(V1, VOUT) <+ cm1 * ddt(V(V1, VOUT));
        I(V1, VF)   <+ cc * ddt(V(V1, VF));
        // The rail clamps stand in for the drain junctions, which hold a node about 0.5 V
        // beyond a rail. They hold it within a few thermal voltages at the largest current
        // of its stage, and carry nothing within the rails.
        irail1 = ilim1;
        irailg = max(mos(vin0, vdx, isx, vtx, nx, sigx, thx, lamx, ut),
                     max(mos(vin0, vin0, isu, vtu, nu, sigu, thu, lamu, ut), is2));
        I(V1, VSS)  <+ clamp(V(V1, VSS), 0, vin, irail1, ut);
        I(V1, VSS)  <+ -on * gk * wk * soft((vk - V(V1, VSS)) / wk);

        // ---- Gate network of Mf ----
        I(VF, VSS)  <+ (V(VF, VSS) - (vin - on * vdiode)) / rb;
        I(VF, VIN)  <+ cgsf * ddt(V(VF, VIN));
        I(VF, VOUT) <+ cgdf * ddt(V(VF, VOUT));

        // ---- Second stage at VG ----
        // The mirror copies the input device's current, which falls to nothing and never below.
        // The input device's drain sits a diode drop below VIN, so its VDS follows VIN, held
        // positive so that the device never reverses on a low rail.
        vdsx   = 2 * ut * soft((vdx + vin - vin0) / (2 * ut));
        drive  = mos(V(V1, VSS), vdsx, isx, vtx, nx, sigx, thx, lamx, ut);
        shape0 = tanh((vin0 - vg0) / vm2) * (1 + lm2 * (vin0 - vg0));
        imir = drive * tanh(V(VIN, VG) / vm2) * (1 + lm2 * V(VIN, VG)) / shape0;
        isnk = on * is2 * tanh(V(VG, VSS) / vs2) * (1 + ls2 * V(VG, VSS))
               * (1 + ksn * (vin - vin0));
        I(VIN, VG)  <+ imir + mos((1 - enable) * vin, V(VIN, VG), isu, vtu, nu, sigu, thu, lamu, ut);
        I(VG, VSS)  <+ isnk;
        I(VG, VIN)  <+ (cgs + cgin) * ddt(V(VG, VIN));
        I(VG, VOUT) <+ (cm2 + cgd) * ddt(V(VG, VOUT));
        I(VG, VSS)  <+ cgss * ddt(V(VG, VSS));
        I(VG, VSS)  <+ clamp(V(VG, VSS), 0, vin, irailg, ut);

        // ---- Supply injection ----
        // VS follows VIN through the sense's corner, and the sensed currents come from VIN
        // while the bias runs. The output nodes sit at VIN, since only their swing reaches
        // the gates.
        tpsr = (fpsr > 0) ? 1 / (2 * `M_PI * fpsr) : 0;
        I(VS, VSS)  <+ V(VS, VSS) - vin + tpsr * ddt(V(VS, VSS));
        I(VIN, ZG)  <+ gpzg * V(VIN, ZG) + on * cpsg * ddt(V(VS, VSS));
        I(ZG, VSS)  <+ cpzg * ddt(V(ZG, VSS));
        I(ZG, VG)   <+ cpyg * ddt(V(ZG, VG));
        I(VIN, ZF)  <+ gpzf * V(VIN, ZF) + on * cpsf * ddt(V(VS, VSS));
        I(ZF, VSS)  <+ cpzf * ddt(V(ZF, VSS));
        I(ZF, VF)   <+ cpyf * ddt(V(ZF, VF));

        // ---- Branches from VIN ----
        I(VIN, VSS) <+ on * (ibias + itail + iclamp + idiode + ipsr) + drive;

        // ---- Pass device and Mf into VOUT ----
        vsg  = V(VIN, VG);
        vsd  = V(VIN, VOUT);
        vsgf = V(VIN, VF);
        ip   = mos(vsg, vsd, isp, vtp, np, sigp, thp, lamp, ut);
        ifw  = mos(vsgf, vsd, isf, vtf, nf, sigf, thf, lamf, ut);
        I(VIN, VOUT) <+ ip + ifw + cdb * ddt(V(VIN, VOUT));

        // ---- Bleeder, minimum-load sink and discharge ----
        ibl = mos(V(V1, VSS), vout, isb, vtb, nb, sigb, thb, lamb, ut);
        // The sink needs a saturation voltage, so it draws nothing with VOUT at VSS.
        imin = on * isink * tanh(vout / vsk) / tanh(vfb0 / (betaa * vsk))
               * (1 + ksk * (vin - vin0));
        I(VOUT, VSS) <+ ibl + imin
                        + mos((1 - enable) * vin, vout, isd, vtd, nd, sigd, thd, lamd, ut);
    end
endmodule
