// ---------------------------------------------------------------------
// puf_sa.v    Behavioural model of the latch sense amplifier
// ---------------------------------------------------------------------

`timescale 1ns/1ps

// The hold latch is a NOR2 pair set by the latch outputs, which the
// internal resets hold at 0 V while SAE is low. RST only clears the
// bitlines, so Q keeps its bit through the reset and integration of the
// next read. A rising SAE with RST high compares two grounded bitlines,
// and the offset decides the bit, so the model gives x.
module puf_sa #(
    parameter real DECISION_TIME = 1.507
) (
    input  wire BL,
    input  wire BLB,
    input  wire RST,
    input  wire SAE,
    output wire Q,
    inout  wire VDD,
    inout  wire VSS
);

    reg  held      = 1'bx;
    reg  decision  = 1'bx;
    reg  resolving = 1'b0;

    wire powered   = (VDD === 1'b1) && (VSS === 1'b0);

    assign Q = powered ? held : 1'bx;

    // -----------------------------------------------------------------
    // Evaluation
    // -----------------------------------------------------------------

    // The bitlines are taken when SAE rises, because the latch has
    // chosen its side long before the decision time has passed.
    always @(posedge SAE) begin : evaluation
        if (SAE !== 1'b1 || !powered || RST !== 1'b0)
            decision = 1'bx;
        else if (BL === 1'b1 && BLB === 1'b0)
            decision = 1'b1;
        else if (BL === 1'b0 && BLB === 1'b1)
            decision = 1'b0;
        else
            decision = 1'bx;

        resolving = 1'b1;
        #(DECISION_TIME);
        held      = decision;
        resolving = 1'b0;
    end

    // -----------------------------------------------------------------
    // Evaluation cut short
    // -----------------------------------------------------------------

    // A latch that is reset, or whose bitlines are grounded, before it
    // has resolved leaves the hold latch between its two states.
    always @(negedge SAE or posedge RST) begin
        if (resolving) begin
            disable evaluation;
            resolving = 1'b0;
            held      = 1'bx;
        end
    end

    // -----------------------------------------------------------------
    // Supply
    // -----------------------------------------------------------------

    // The hold latch loses its bit with the supply and comes back in an
    // arbitrary state, so Q stays x until the next evaluation.
    always @(powered) begin
        if (!powered) begin
            disable evaluation;
            resolving = 1'b0;
            held      = 1'bx;
        end
    end

endmodule
