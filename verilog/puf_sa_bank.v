// ---------------------------------------------------------------------
// puf_sa_bank.v    Behavioural model of the 16-column bank of puf_sa
// ---------------------------------------------------------------------

`timescale 1ns/1ps

module puf_sa_bank #(
    parameter real DECISION_TIME = 1.507
) (
    input  wire [15:0] BL,
    input  wire [15:0] BLB,
    input  wire        RST,
    input  wire        SAE,
    output wire [15:0] Q,
    inout  wire        VDD,
    inout  wire        VSS
);

    genvar column;

    generate
        for (column = 0; column < 16; column = column + 1) begin : columns
            puf_sa #(
                .DECISION_TIME (DECISION_TIME)
            ) sense (
                .BL  (BL[column]),
                .BLB (BLB[column]),
                .RST (RST),
                .SAE (SAE),
                .Q   (Q[column]),
                .VDD (VDD),
                .VSS (VSS)
            );
        end
    endgenerate

endmodule
