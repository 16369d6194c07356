// ----------------------------------------------------------------------------
// rotator_model.va  behavioural signal path of the phase rotator
// ----------------------------------------------------------------------------

`include "disciplines.vams"

// Share of table entry c in the blend, from the five smooth code bits
`define SHARE(c) (((c) & 1 ? bit0 : 1.0 - bit0) * ((c) & 2 ? bit1 : 1.0 - bit1) \
                * ((c) & 4 ? bit2 : 1.0 - bit2) * ((c) & 8 ? bit3 : 1.0 - bit3) \
                * ((c) & 16 ? bit4 : 1.0 - bit4))

`define ENTRY(c, wi, wq) \
        share = `SHARE(c); \
        weight_i = weight_i + share * (wi); \
        weight_q = weight_q + share * (wq);

module rotator_model(in_i_p, in_i_n, in_q_p, in_q_n, code0, code1, code2, code3, code4, out_p, out_n);

    input  in_i_p, in_i_n, in_q_p, in_q_n, code0, code1, code2, code3, code4;
    output out_p, out_n;
    electrical in_i_p, in_i_n, in_q_p, in_q_n, code0, code1, code2, code3, code4, out_p, out_n;
    electrical pole;

    // ------------------------------------------------------------------------
    // Code weights
    // ------------------------------------------------------------------------

    // Summing-node phasor over the I input phasor is wi + wq * (Q over I).
    // The defaults are the net unit counts of the code table over 14.
    parameter real wi0  =  14 / 14.0, wq0  =   0 / 14.0;
    parameter real wi1  =  13 / 14.0, wq1  =   3 / 14.0;
    parameter real wi2  =  13 / 14.0, wq2  =   5 / 14.0;
    parameter real wi3  =  12 / 14.0, wq3  =   8 / 14.0;
    parameter real wi4  =  10 / 14.0, wq4  =  10 / 14.0;
    parameter real wi5  =   8 / 14.0, wq5  =  12 / 14.0;
    parameter real wi6  =   5 / 14.0, wq6  =  13 / 14.0;
    parameter real wi7  =   3 / 14.0, wq7  =  13 / 14.0;
    parameter real wi8  =   0 / 14.0, wq8  =  14 / 14.0;
    parameter real wi9  =  -3 / 14.0, wq9  =  13 / 14.0;
    parameter real wi10 =  -5 / 14.0, wq10 =  13 / 14.0;
    parameter real wi11 =  -8 / 14.0, wq11 =  12 / 14.0;
    parameter real wi12 = -10 / 14.0, wq12 =  10 / 14.0;
    parameter real wi13 = -12 / 14.0, wq13 =   8 / 14.0;
    parameter real wi14 = -13 / 14.0, wq14 =   5 / 14.0;
    parameter real wi15 = -13 / 14.0, wq15 =   3 / 14.0;
    parameter real wi16 = -14 / 14.0, wq16 =   0 / 14.0;
    parameter real wi17 = -13 / 14.0, wq17 =  -3 / 14.0;
    parameter real wi18 = -13 / 14.0, wq18 =  -5 / 14.0;
    parameter real wi19 = -12 / 14.0, wq19 =  -8 / 14.0;
    parameter real wi20 = -10 / 14.0, wq20 = -10 / 14.0;
    parameter real wi21 =  -8 / 14.0, wq21 = -12 / 14.0;
    parameter real wi22 =  -5 / 14.0, wq22 = -13 / 14.0;
    parameter real wi23 =  -3 / 14.0, wq23 = -13 / 14.0;
    parameter real wi24 =   0 / 14.0, wq24 = -14 / 14.0;
    parameter real wi25 =   3 / 14.0, wq25 = -13 / 14.0;
    parameter real wi26 =   5 / 14.0, wq26 = -13 / 14.0;
    parameter real wi27 =   8 / 14.0, wq27 = -12 / 14.0;
    parameter real wi28 =  10 / 14.0, wq28 = -10 / 14.0;
    parameter real wi29 =  12 / 14.0, wq29 =  -8 / 14.0;
    parameter real wi30 =  13 / 14.0, wq30 =  -5 / 14.0;
    parameter real wi31 =  13 / 14.0, wq31 =  -3 / 14.0;

    // ------------------------------------------------------------------------
    // Pole, output and code levels
    // ------------------------------------------------------------------------

    parameter real tau     = 20e-12 from [0:inf);
    parameter real gain    = 1.0;
    parameter real vcm     = 0.9;
    parameter real vcode   = 1.2 from (0:inf);
    parameter real vsmooth = 0.02 from (0:inf);

    real bit0, bit1, bit2, bit3, bit4;
    real share, weight_i, weight_q, sum;

    analog begin

        // smooth code bits, threshold at half the code supply
        bit0 = 0.5 * (1.0 + tanh((V(code0) - 0.5 * vcode) / vsmooth));
        bit1 = 0.5 * (1.0 + tanh((V(code1) - 0.5 * vcode) / vsmooth));
        bit2 = 0.5 * (1.0 + tanh((V(code2) - 0.5 * vcode) / vsmooth));
        bit3 = 0.5 * (1.0 + tanh((V(code3) - 0.5 * vcode) / vsmooth));
        bit4 = 0.5 * (1.0 + tanh((V(code4) - 0.5 * vcode) / vsmooth));

        // multilinear blend of the 32 table entries
        weight_i = 0.0;
        weight_q = 0.0;
        `ENTRY( 0, wi0, wq0)
        `ENTRY( 1, wi1, wq1)
        `ENTRY( 2, wi2, wq2)
        `ENTRY( 3, wi3, wq3)
        `ENTRY( 4, wi4, wq4)
        `ENTRY( 5, wi5, wq5)
        `ENTRY( 6, wi6, wq6)
        `ENTRY( 7, wi7, wq7)
        `ENTRY( 8, wi8, wq8)
        `ENTRY( 9, wi9, wq9)
        `ENTRY(10, wi10, wq10)
        `ENTRY(11, wi11, wq11)
        `ENTRY(12, wi12, wq12)
        `ENTRY(13, wi13, wq13)
        `ENTRY(14, wi14, wq14)
        `ENTRY(15, wi15, wq15)
        `ENTRY(16, wi16, wq16)
        `ENTRY(17, wi17, wq17)
        `ENTRY(18, wi18, wq18)
        `ENTRY(19, wi19, wq19)
        `ENTRY(20, wi20, wq20)
        `ENTRY(21, wi21, wq21)
        `ENTRY(22, wi22, wq22)
        `ENTRY(23, wi23, wq23)
        `ENTRY(24, wi24, wq24)
        `ENTRY(25, wi25, wq25)
        `ENTRY(26, wi26, wq26)
        `ENTRY(27, wi27, wq27)
        `ENTRY(28, wi28, wq28)
        `ENTRY(29, wi29, wq29)
        `ENTRY(30, wi30, wq30)
        `ENTRY(31, wi31, wq31)

        // summing node
        sum = weight_i * V(in_i_p, in_i_n) + weight_q * V(in_q_p, in_q_n);

        // one pole behind the summing node
        I(pole) <+ V(pole) - sum;
        I(pole) <+ tau * ddt(V(pole));

        // differential output
        V(out_p) <+ vcm + 0.5 * gain * V(pole);
        V(out_n) <+ vcm - 0.5 * gain * V(pole);
    end

endmodule
