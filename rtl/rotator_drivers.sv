// ----------------------------------------------------------------------------
// rotator_drivers.sv  tail-switch control drivers matched in delay
// ----------------------------------------------------------------------------

module rotator_drivers (
    input  logic [15:0] ctrl,
    output logic [15:0] en
);

    // The small groups get drivers larger than their load needs. Their input
    // load slows the AND gate ahead, so that the edges reach the array with
    // those of the 8-switch groups at the slow corner. The 1-switch groups
    // take buf_16 because buf_8 leaves them about 25 ps early.

    // ------------------------------------------------------------------------
    // +I groups
    // ------------------------------------------------------------------------

    sg13g2_buf_16 plus_i_1  (.A(ctrl[0]),  .X(en[0]));
    sg13g2_buf_8  plus_i_2  (.A(ctrl[1]),  .X(en[1]));
    sg13g2_buf_8  plus_i_3  (.A(ctrl[2]),  .X(en[2]));
    sg13g2_buf_8  plus_i_8  (.A(ctrl[3]),  .X(en[3]));

    // ------------------------------------------------------------------------
    // -I groups
    // ------------------------------------------------------------------------

    sg13g2_buf_16 minus_i_1 (.A(ctrl[4]),  .X(en[4]));
    sg13g2_buf_8  minus_i_2 (.A(ctrl[5]),  .X(en[5]));
    sg13g2_buf_8  minus_i_3 (.A(ctrl[6]),  .X(en[6]));
    sg13g2_buf_8  minus_i_8 (.A(ctrl[7]),  .X(en[7]));

    // ------------------------------------------------------------------------
    // +Q groups
    // ------------------------------------------------------------------------

    sg13g2_buf_16 plus_q_1  (.A(ctrl[8]),  .X(en[8]));
    sg13g2_buf_8  plus_q_2  (.A(ctrl[9]),  .X(en[9]));
    sg13g2_buf_8  plus_q_3  (.A(ctrl[10]), .X(en[10]));
    sg13g2_buf_8  plus_q_8  (.A(ctrl[11]), .X(en[11]));

    // ------------------------------------------------------------------------
    // -Q groups
    // ------------------------------------------------------------------------

    sg13g2_buf_16 minus_q_1 (.A(ctrl[12]), .X(en[12]));
    sg13g2_buf_8  minus_q_2 (.A(ctrl[13]), .X(en[13]));
    sg13g2_buf_8  minus_q_3 (.A(ctrl[14]), .X(en[14]));
    sg13g2_buf_8  minus_q_8 (.A(ctrl[15]), .X(en[15]));

endmodule
