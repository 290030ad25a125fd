`include "constants.vams"
`include "disciplines.vams"

module maltau_model(vdd, vss, syn, vref, vint, isyn);
    inout vdd, vss, syn, vref, vint, isyn;
    electrical vdd, vss, syn, vref, vint, isyn;

    // CLOCK AND CODE
    parameter real clock = 100e6 from (0:inf);
    parameter integer code = 15 from [1:15];

    // INTEGRATOR AND BANK
    // C_s of each bit is its charge per cycle over vint - syn
    parameter real c_int = 3.2e-12 from (0:inf);
    parameter real c_s1 = 20e-15 from (0:inf);
    parameter real c_s2 = 40e-15 from (0:inf);
    parameter real c_s4 = 80e-15 from (0:inf);
    parameter real c_s8 = 160e-15 from (0:inf);
    parameter real gain = 500 from (1:inf);         // OTA at DC, vint at rest
    parameter real gm_ota = 600e-6 from (0:inf);
    parameter real offset = 0;                      // rest of vint above vref

    // TRANSCONDUCTOR
    parameter real g_m = 4e-6 from [0:inf);
    parameter real i_rest = 0;                      // isyn at vint = vref
    parameter real i_stand = 0 from [0:inf);        // output mirror at rest, sunk again at isyn
    parameter real i_knee = 5e-9 from (0:inf);      // rounding where the output mirror runs dry

    // SUPPLY
    parameter real i_supply = 360e-6 from [0:inf);  // from vdd besides isyn

    real c_s, g_leak, target, drive, soft;

    analog begin
        c_s = (code % 2) * c_s1 + ((code / 2) % 2) * c_s2 + ((code / 4) % 2) * c_s4 + ((code / 8) % 2) * c_s8;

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
        drive = (i_stand + i_rest + g_m * V(vint, vref)) / i_knee;
        if (drive > 0)
            soft = drive + ln(1 + exp(-drive));
        else
            soft = ln(1 + exp(drive));
        I(vdd, isyn) <+ i_knee * soft;
        I(isyn, vss) <+ i_stand;

        // SUPPLY
        I(vdd, vss) <+ i_supply;
    end
endmodule
