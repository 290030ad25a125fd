`include "constants.vams"
`include "disciplines.vams"

module maltau_model(vdd, vss, syn, vref, vint, isyn);
    inout vdd, vss, syn, vref, vint, isyn;
    electrical vdd, vss, syn, vref, vint, isyn;

    // CLOCK AND CODE
    parameter real clock = 100e6 from (0:inf);
    parameter integer code = 15 from [1:15];

    // INTEGRATOR AND BANK
    parameter real c_int = 3.2e-12 from (0:inf);
    parameter real c_unit = 20e-15 from (0:inf);    // charge per cycle over vint - syn, per unit
    parameter real gain = 530 from (1:inf);         // OTA at vint = 0.4 V, tt
    parameter real gm_ota = 650e-6 from (0:inf);    // input pair, tt
    parameter real offset = 0;                      // rest of vint above vref

    // TRANSCONDUCTOR
    parameter real g_m = 4e-6 from [0:inf);
    parameter real i_rest = 0;                      // isyn at vint = vref
    parameter real i_knee = 5e-9 from (0:inf);      // rounding of the one-sided output

    // SUPPLY
    parameter real i_supply = 370e-6 from [0:inf);  // power bench, tt, code 15

    real c_s, g_leak, target, drive, soft;

    analog begin
        c_s = code * c_unit;

        // The per-cycle ratio C_int/(C_int + C_s) becomes this conductance, so the
        // averaged decay keeps tau = T / ln(1 + C_s/C_int) rather than C_int/(f C_s).
        g_leak = clock * c_int * ln(1 + c_s / c_int);

        // INTEGRATOR
        I(syn, vint) <+ c_int * ddt(V(syn, vint));
        I(vint, syn) <+ g_leak * V(vint, syn);

        // OTA
        target = V(vref, vss) + offset + gain * (V(vref, vss) + offset - V(syn, vss));
        I(vint, vss) <+ gm_ota / gain * (V(vint, vss) - target);

        // TRANSCONDUCTOR
        // softplus, written in two halves so that neither exponent can overflow
        drive = (i_rest + g_m * V(vint, vref)) / i_knee;
        if (drive > 0)
            soft = drive + ln(1 + exp(-drive));
        else
            soft = ln(1 + exp(drive));
        I(vdd, isyn) <+ i_knee * soft;

        // SUPPLY
        I(vdd, vss) <+ i_supply;
    end
endmodule
