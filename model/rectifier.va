// Input power is a parameter, not an RF port, so the model runs at the storage time scale (ms) and not at 915 MHz steps.
`include "constants.vams"
`include "disciplines.vams"

module rectifier_model(VOUT, VSS);
    inout VOUT, VSS;
    electrical VOUT, VSS;

    (*type="instance"*) parameter real pav_dbm = -15.0;
    parameter real voc_gain = 20.0 from (0:inf);
    parameter real voc_drop = 0.0;
    parameter real rout_ref = 1e6 from (0:inf);
    parameter real rout_slope = 0.0;
    parameter real ioff = 1e-12 from [0:inf);
    parameter real vdibl = 10.0 from (0:inf);
    parameter real vsmooth = 0.025 from (0:inf);

    real pav_mw, voc, rout, vout, irf, ileak, vt, x;

    analog begin
        pav_mw = pow(10.0, pav_dbm / 10.0);
        vout = V(VOUT, VSS);
        vt = $vt;

        // open-circuit output: the RF amplitude, which grows as the square root of the
        // available power, times the stage count, less the devices' forward drops
        x = (voc_gain * sqrt(pav_mw) - voc_drop) / vsmooth;
        voc = vsmooth * (max(x, 0.0) + ln(1.0 + exp(-abs(x))));

        // output resistance, referred to 1 mW
        rout = rout_ref * pow(pav_mw, -rout_slope);

        // the chain only conducts forwards, so past voc only leakage is left
        x = (voc - vout) / vsmooth;
        irf = vsmooth * (max(x, 0.0) + ln(1.0 + exp(-abs(x)))) / rout;

        // reverse leakage through the output blocker, with its drain-induced rise
        ileak = ioff * (1.0 - exp(-vout / vt)) * exp(vout / vdibl);

        I(VOUT, VSS) <+ ileak - irf;
    end
endmodule
