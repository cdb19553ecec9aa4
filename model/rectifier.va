// Input power is a parameter, not an RF port, so the model runs at the storage time scale (ms) and not at 915 MHz steps.
`include "constants.vams"
`include "disciplines.vams"

module rectifier_model(VOUT, VSS);
    inout VOUT, VSS;
    electrical VOUT, VSS;

    (*type="instance"*) parameter real pav_dbm = -15.0;
    parameter real isc_ref = 1e-4 from (0:inf);
    parameter real isc_slope = 1.0;
    parameter real voc_ref = 5.0 from (0:inf);
    parameter real voc_slope = 0.5;
    parameter real vknee = 0.15 from (0:inf);
    parameter real ioff = 1e-12 from [0:inf);
    parameter real ileak_slope = 0.0;

    real pav_mw, isc, voc, vout, irf, ileak;

    analog begin
        pav_mw = pow(10.0, pav_dbm / 10.0);
        vout = V(VOUT, VSS);

        // Well below voc every stage pumps a fixed charge per RF cycle, so the chain is a current
        // source. Near voc the main devices stop conducting forwards, and the current falls off
        // exponentially over vknee. Both follow the available power, referred to 1 mW.
        isc = isc_ref * pow(pav_mw, isc_slope);
        voc = voc_ref * pow(pav_mw, voc_slope);
        irf = isc / (1.0 + limexp((vout - voc) / vknee));

        // reverse leakage through the output blocker with RF off, rising with the voltage across it
        ileak = ioff * (1.0 - limexp(-vout / $vt)) * limexp(ileak_slope * vout);

        I(VOUT, VSS) <+ ileak - irf;
    end
endmodule
