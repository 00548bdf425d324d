// Behavioural model of one OTA cell of the channel (ota or ota_in), fitted
// by model/fit.py to block simulations of the cell at one corner.
//
// Caveat: the model leaves out noise, mismatch and offset, the output
// current beyond the fitted input range (it is held at the range's edge),
// power-down and the bias lines (vbp and vbn set nothing), and temperatures
// and supplies between the corners it was fitted at. The input common mode
// and each output's level act only as scales on the fitted current, from
// curves with the input common mode at vcm and 0.2 V either side and with
// both outputs held at vcm and 0.25 V either side; a change of the curve's
// shape with either is bounded by the fit, not modelled. The output
// conductance is a straight line over 0.4 V a side. Its output common mode
// is only linearised about the fitted vcmfb level, so wake-up, power-down
// and overload must be run on the transistors.

`include "disciplines.vams"

module ota_gm(inp, inn, outp, outn, vcmfb, vss);
    inout inp, inn, outp, outn, vcmfb, vss;
    electrical inp, inn, outp, outn, vcmfb, vss;

    // fit point
    parameter real vic0 = 1.5;
    parameter real vo0 = 1.5;
    parameter real vfit = 0.8 from (0:inf);

    // i(vd) = (1 + cm1 dc + cm2 dc^2) isat k(u), k(u) = u / (1 + |u|^m)^(1/m),
    // u = (a1 vd + a3 vd^3 + a5 vd^5) / isat, dc the input common mode less vic0
    parameter real isat = 100e-9 from (0:inf);
    parameter real sharpness = 4 from [1:inf);
    parameter real a1 = 160e-9 from (0:inf);
    parameter real a3 = 0;
    parameter real a5 = 0;
    parameter real cm1 = 0;
    parameter real cm2 = 0;

    // each side's current scaled by 1 + co1 do + co2 do^2, do its output less vo0
    parameter real co1 = 0;
    parameter real co2 = 0;

    // output conductance of each side, common-mode control by vcmfb
    parameter real gout = 1e-9 from [0:inf);
    parameter real gcm = 1e-6 from [0:inf);
    parameter real vq = 0.9;

    parameter real cin = 10e-15 from [0:inf);
    parameter real cout = 10e-15 from [0:inf);

    real vd, dc, u, id, icm, dp, dn;

    analog begin
        vd = min(max(V(inp, inn), -vfit), vfit);
        dc = (V(inp, vss) + V(inn, vss)) / 2 - vic0;

        u = (a1 * vd + a3 * pow(vd, 3) + a5 * pow(vd, 5)) / isat;
        id = (1 + cm1 * dc + cm2 * dc * dc) * isat * u / pow(1 + pow(abs(u), sharpness), 1 / sharpness);

        icm = -gcm * (V(vcmfb, vss) - vq);
        dp = V(outp, vss) - vo0;
        dn = V(outn, vss) - vo0;

        // currents delivered into the output nodes
        I(vss, outp) <+ (1 + co1 * dp + co2 * dp * dp) * id / 2 + icm - gout * dp;
        I(vss, outn) <+ -(1 + co1 * dn + co2 * dn * dn) * id / 2 + icm - gout * dn;

        I(outp, vss) <+ ddt(cout * V(outp, vss));
        I(outn, vss) <+ ddt(cout * V(outn, vss));
        I(inp, vss) <+ ddt(cin * V(inp, vss));
        I(inn, vss) <+ ddt(cin * V(inn, vss));
    end
endmodule
