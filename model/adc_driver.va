`include "disciplines.vams"

module adc_driver_model(gp, gn, outp, outn, vocm, pd, vdd, vss);
    inout gp, gn, outp, outn, vocm, pd, vdd, vss;
    electrical gp, gn, outp, outn, vocm, pd, vdd, vss;
    electrical o1p, o1n, zp, zn;

    // FIRST STAGE
    parameter real gm1 = 1.3e-3 from (0:inf);     // S, differential pair
    parameter real g1 = 55e-6 from (0:inf);       // S, each first-stage output
    parameter real c1 = 0.5e-12 from [0:inf);     // F, each first-stage output
    parameter real vos = 0.0;                     // V, referred to gp - gn

    // SECOND STAGE
    parameter real gm2 = 3.6e-3 from (0:inf);     // S, each side
    parameter real g2 = 170e-6 from (0:inf);      // S, each output
    parameter real c2 = 50e-15 from [0:inf);      // F, each output
    parameter real vlim = 0.2 from (0:inf);       // V, stage-2 input where it limits
    parameter real k3 = 0.0;                      // 1/V^2, cubic of the limited input

    // COMPENSATION
    parameter real cc = 1.5e-12 from (0:inf);     // F, each side
    parameter real rz = 1.6e3 from (0:inf);       // Ohm, each side

    // OUTPUT COMMON MODE
    parameter real gcm = 1.0 from (0:inf);        // S, ideal common-mode loop
    // The open pin sees the CMFB reference divider, 10 rhigh units of about
    // 19 kohm to vdd and 10 to vss, so its source resistance is 5 units.
    parameter real rvocm = 95e3 from (0:inf);     // Ohm, vocm pin to its open level

    // POWER-DOWN
    parameter real vpd = 30e-3 from (0:inf);      // V, width of the pd threshold

    real vid, vmid, vcm, enable, wp, wn, up, un;

    analog begin
        vid = V(gp, gn) + vos;
        vmid = (V(vdd) + V(vss)) / 2;
        vcm = (V(outp) + V(outn)) / 2;
        // pd high fades out the output drive, the output conductance and the
        // common-mode loop, and leaves only c2 and Cc on the outputs.
        enable = (1 - tanh((V(pd, vss) - V(vdd, vss) / 2) / vpd)) / 2;

        // VOCM PIN
        I(vocm, vss) <+ (V(vocm, vss) - V(vdd, vss) / 2) / rvocm;

        // FIRST STAGE
        // gp rising pulls o1p down, as in the PMOS pair over NMOS loads.
        I(o1p) <+ gm1 / 2 * vid + g1 * V(o1p) + c1 * ddt(V(o1p));
        I(o1n) <+ -gm1 / 2 * vid + g1 * V(o1n) + c1 * ddt(V(o1n));

        // SECOND STAGE
        // The input is limited softly to vlim before the cubic, so that a
        // compressive k3 above -1 / (3 vlim^2) never folds the curve back.
        wp = vlim * tanh(V(o1p) / vlim);
        wn = vlim * tanh(V(o1n) / vlim);
        up = wp + k3 * wp * wp * wp;
        un = wn + k3 * wn * wn * wn;
        I(outp) <+ enable * (gm2 * up + g2 * (V(outp) - vmid)) + c2 * ddt(V(outp));
        I(outn) <+ enable * (gm2 * un + g2 * (V(outn) - vmid)) + c2 * ddt(V(outn));

        // MILLER COMPENSATION
        I(outp, zp) <+ cc * ddt(V(outp, zp));
        I(zp, o1p) <+ V(zp, o1p) / rz;
        I(outn, zn) <+ cc * ddt(V(outn, zn));
        I(zn, o1n) <+ V(zn, o1n) / rz;

        // OUTPUT COMMON MODE
        I(outp) <+ enable * gcm * (vcm - V(vocm));
        I(outn) <+ enable * gcm * (vcm - V(vocm));
    end
endmodule
