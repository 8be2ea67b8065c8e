// Croleap third-order leapfrog Gm-C low-pass filter, small-signal differential model.
`include "constants.vams"
`include "disciplines.vams"

module croleap(inp, inn, outp, outn, vref, range);
    inout inp, inn, outp, outn;
    input vref, range;
    electrical inp, inn, outp, outn, vref, range;
    electrical n1p, n1n, nlp, nln;                 // N1 and the gyrator node NL; N3 is the output
    electrical bank1p, bank1n, banklp, bankln, bank3p, bank3n;
    electrical xin, x1, xl, x3;                     // cell inputs after the excess-phase pole

    // GM LAW
    // Defaults are the typical corner's block runs at its trimmed code.
    parameter real r_pair = 2692;                       // the pair's own 2/gm1 (Ohm)
    parameter real r_deg = 17484;                       // degeneration at units_ref (Ohm)
    parameter real units_ref = 133;
    parameter integer code = 12 from [0:31];

    // CELLS
    parameter real gout = 44.1e-9 from [0:inf);         // output conductance of one cell (S)
    parameter real tau_cell = 0.177e-9 from [0:inf);    // excess phase of one cell as a pole on its input (s)
    parameter real cin = 47.6e-15 from [0:inf);         // input capacitance of one cell (F)
    parameter real cout = 421.1e-15 from [0:inf);       // output capacitance of one cell (F)
    parameter real ccmfb = 305.6e-15 from [0:inf);      // input capacitance of a node's common-mode amplifier (F)

    // NODES
    // MIM, wiring and the idle bank switches, differential, without the cells
    parameter real c1 = 5.436e-12 from [0:inf);
    parameter real cl = 13.540e-12 from [0:inf);
    parameter real c3 = 6.057e-12 from [0:inf);

    // LOW-RANGE BANKS
    parameter real c1_bank = 7.232e-12 from [0:inf);
    parameter real cl_bank = 14.619e-12 from [0:inf);
    parameter real c3_bank = 7.200e-12 from [0:inf);
    parameter real r_switch = 94.9 from (0:inf);        // differential series resistance of a bank's switches (Ohm)
    parameter real g_off = 1e-12 from (0:inf);
    parameter real range_threshold = 0.9;               // RANGE level between the ranges (V)

    // COMMON MODE
    // Each node's common mode is held at VREF without a differential load.
    parameter real g_cm = 1e-3 from (0:inf);

    integer segment, bits, k;
    real dac_units, gm, low, g_bank;
    real c_n1, c_nl, c_n3, g_n1, g_nl, g_n3;

    analog begin
        // GM LAW
        segment = code / 8;
        bits = code % 8;
        dac_units = 53;
        for (k = 0; k < segment; k = k + 1)
            dac_units = dac_units + 8 * ((k == 0) ? 4 : (k == 1) ? 6 : 9);
        dac_units = dac_units + bits * ((segment == 0) ? 4 : (segment == 1) ? 6 : (segment == 2) ? 9 : 16);
        gm = 1 / (r_pair + r_deg * sqrt(units_ref / dac_units));

        // NODE CAPACITANCE AND LOSS
        // cells whose outputs sit on the node, then those whose inputs do
        c_n1 = c1 + 4 * cout + 2 * cin + ccmfb;      // gin (two units), gt1, gl1; gt1, gl2
        c_nl = cl + 2 * cout + 2 * cin + ccmfb;      // gl2, gl3; gl1, gl4
        c_n3 = c3 + 2 * cout + 2 * cin + ccmfb;      // gl4, gt3; gl3, gt3
        g_n1 = 4 * gout;
        g_nl = 2 * gout;
        g_n3 = 2 * gout;

        // RANGE SWITCH
        low = 0.5 * (1 + tanh((V(range) - range_threshold) / 0.02));
        g_bank = low * 2 / r_switch + (1 - low) * g_off;

        // EXCESS PHASE
        I(xin) <+ V(xin) - V(inp, inn) + tau_cell * ddt(V(xin));
        I(x1) <+ V(x1) - V(n1p, n1n) + tau_cell * ddt(V(x1));
        I(xl) <+ V(xl) - V(nlp, nln) + tau_cell * ddt(V(xl));
        I(x3) <+ V(x3) - V(outp, outn) + tau_cell * ddt(V(x3));

        // INPUT
        I(inp, inn) <+ 2 * cin * ddt(V(inp, inn));

        // N1: gin (+, two units), gt1 (-), gl1 (-)
        I(n1p, n1n) <+ -2 * gm * V(xin) + gm * V(x1) + gm * V(xl);
        I(n1p, n1n) <+ g_n1 * V(n1p, n1n) + c_n1 * ddt(V(n1p, n1n));

        // NL: gl2 (+), gl3 (-)
        I(nlp, nln) <+ -gm * V(x1) + gm * V(x3);
        I(nlp, nln) <+ g_nl * V(nlp, nln) + c_nl * ddt(V(nlp, nln));

        // N3: gl4 (+), gt3 (-)
        I(outp, outn) <+ -gm * V(xl) + gm * V(x3);
        I(outp, outn) <+ g_n3 * V(outp, outn) + c_n3 * ddt(V(outp, outn));

        // LOW-RANGE BANKS
        // half the switch resistance on each side, the bank capacitance between the halves
        I(n1p, bank1p) <+ g_bank * V(n1p, bank1p);
        I(bank1n, n1n) <+ g_bank * V(bank1n, n1n);
        I(bank1p, bank1n) <+ c1_bank * ddt(V(bank1p, bank1n));
        I(nlp, banklp) <+ g_bank * V(nlp, banklp);
        I(bankln, nln) <+ g_bank * V(bankln, nln);
        I(banklp, bankln) <+ cl_bank * ddt(V(banklp, bankln));
        I(outp, bank3p) <+ g_bank * V(outp, bank3p);
        I(bank3n, outn) <+ g_bank * V(bank3n, outn);
        I(bank3p, bank3n) <+ c3_bank * ddt(V(bank3p, bank3n));

        // COMMON MODE
        I(n1p) <+ g_cm * ((V(n1p) + V(n1n)) / 2 - V(vref));
        I(n1n) <+ g_cm * ((V(n1p) + V(n1n)) / 2 - V(vref));
        I(nlp) <+ g_cm * ((V(nlp) + V(nln)) / 2 - V(vref));
        I(nln) <+ g_cm * ((V(nlp) + V(nln)) / 2 - V(vref));
        I(outp) <+ g_cm * ((V(outp) + V(outn)) / 2 - V(vref));
        I(outn) <+ g_cm * ((V(outp) + V(outn)) / 2 - V(vref));
        I(bank1p) <+ g_cm * ((V(bank1p) + V(bank1n)) / 2 - V(vref));
        I(bank1n) <+ g_cm * ((V(bank1p) + V(bank1n)) / 2 - V(vref));
        I(banklp) <+ g_cm * ((V(banklp) + V(bankln)) / 2 - V(vref));
        I(bankln) <+ g_cm * ((V(banklp) + V(bankln)) / 2 - V(vref));
        I(bank3p) <+ g_cm * ((V(bank3p) + V(bank3n)) / 2 - V(vref));
        I(bank3n) <+ g_cm * ((V(bank3p) + V(bank3n)) / 2 - V(vref));
    end
endmodule
