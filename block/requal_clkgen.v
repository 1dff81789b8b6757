// Clock path of buffers, a retiming latch and a divide-by-2 with its I and Q
// clocks buffered out, one bias cell a row.
module requal_clkgen (
    input  wire CK,
    input  wire CK_N,
    input  wire D,
    input  wire D_N,
    output wire CKO,
    output wire CKO_N,
    output wire Q,
    output wire Q_N,
    output wire CKI,
    output wire CKI_N,
    output wire CKQ,
    output wire CKQ_N,
    inout  wire VCC,
    inout  wire VEE
);

    wire clock1, clock1_n, clock2, clock2_n, clock3, clock3_n;
    wire data, data_n, retimed, retimed_n;
    wire phase_i, phase_i_n, phase_q, phase_q_n;

    // The VBN pins of the other cells are joined to their row's net by
    // block/flow.tcl once the cells are placed.
    wire VBN_ROW0, VBN_ROW1, VBN_ROW2;

    // bias
    requal_bias bias_row0 (.VBN(VBN_ROW0), .VCC(VCC), .VEE(VEE));
    requal_bias bias_row1 (.VBN(VBN_ROW1), .VCC(VCC), .VEE(VEE));
    requal_bias bias_row2 (.VBN(VBN_ROW2), .VCC(VCC), .VEE(VEE));

    // clock chain
    requal_buf_2 clock_input (.A(CK), .A_N(CK_N), .Y(clock1), .Y_N(clock1_n), .VCC(VCC), .VEE(VEE));
    requal_buf_2 clock_stage1 (.A(clock1), .A_N(clock1_n), .Y(clock2), .Y_N(clock2_n), .VCC(VCC), .VEE(VEE));
    requal_buf_2 clock_stage2 (.A(clock2), .A_N(clock2_n), .Y(clock3), .Y_N(clock3_n), .VCC(VCC), .VEE(VEE));
    requal_buf_2 clock_output (.A(clock3), .A_N(clock3_n), .Y(CKO), .Y_N(CKO_N), .VCC(VCC), .VEE(VEE));

    // retiming
    requal_buf_2 data_input (.A(D), .A_N(D_N), .Y(data), .Y_N(data_n), .VCC(VCC), .VEE(VEE));
    requal_dlat_2 retime (.D(data), .D_N(data_n), .CK(clock3), .CK_N(clock3_n),
                          .Q(retimed), .Q_N(retimed_n), .VCC(VCC), .VEE(VEE));
    requal_buf_2 data_output (.A(retimed), .A_N(retimed_n), .Y(Q), .Y_N(Q_N), .VCC(VCC), .VEE(VEE));

    // Divide-by-2 on the second stage's clock. Each of its four outputs
    // drives one buffer input, so I and Q carry equal loads.
    requal_div2_2 divider (.CK(clock2), .CK_N(clock2_n), .I(phase_i), .I_N(phase_i_n),
                           .Q(phase_q), .Q_N(phase_q_n), .VCC(VCC), .VEE(VEE));
    requal_buf_2 phase_i_output (.A(phase_i), .A_N(phase_i_n), .Y(CKI), .Y_N(CKI_N), .VCC(VCC), .VEE(VEE));
    requal_buf_2 phase_q_output (.A(phase_q), .A_N(phase_q_n), .Y(CKQ), .Y_N(CKQ_N), .VCC(VCC), .VEE(VEE));

endmodule
