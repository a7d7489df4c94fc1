// ---------------------------------------------------------------------
// puf_sa_tb.v    Port behaviour of the puf_sa model, one case a line
// ---------------------------------------------------------------------

`timescale 1ns/1ps

module puf_sa_tb;

    reg   BL        = 1'b0;
    reg   BLB       = 1'b0;
    reg   RST       = 1'b1;
    reg   SAE       = 1'b0;
    reg   vdd_level = 1'b1;
    reg   vss_level = 1'b0;
    wire  VDD       = vdd_level;
    wire  VSS       = vss_level;
    wire  Q;

    puf_sa sense (
        .BL  (BL),
        .BLB (BLB),
        .RST (RST),
        .SAE (SAE),
        .Q   (Q),
        .VDD (VDD),
        .VSS (VSS)
    );

    task report(input [8 * 24 - 1:0] name);
        $display("%0s %b", name, Q);
    endtask

    // One read of the array bench's timing, ended by the reset that
    // follows it.
    task read(input line, input line_bar);
        begin
            BL  = line;
            BLB = line_bar;
            #5   RST = 1'b0;
            #20  SAE = 1'b1;
            #5   SAE = 1'b0;
                 RST = 1'b1;
                 BL  = 1'b0;
                 BLB = 1'b0;
            #5   ;
        end
    endtask

    initial begin
        #5 report("power_up");

        // Decision time
        BL = 1'b1;
        #5     RST = 1'b0;
        #20    SAE = 1'b1;
        #1.506 report("before_decision");
        #0.002 report("after_decision");
        #3.492 SAE = 1'b0;
               RST = 1'b1;
               BL  = 1'b0;

        // Hold through reset and integration
        #4     report("held_in_reset");
               RST = 1'b0;
        #20    report("held_in_integration");
               RST = 1'b1;

        // Bits
        #5 read(1'b0, 1'b1);
        report("bit_zero");
        read(1'b1, 1'b0);
        report("bit_one");
        read(1'b1, 1'b1);
        report("both_high");
        read(1'b1, 1'b0);
        read(1'b0, 1'b0);
        report("both_low");
        read(1'b0, 1'bx);
        report("unknown_bitline");

        // Evaluation during reset
        read(1'b1, 1'b0);
        BL = 1'b1;
        #25 SAE = 1'b1;
        #5  SAE = 1'b0;
            BL  = 1'b0;
        #5  report("evaluated_in_reset");

        // Evaluation cut short
        read(1'b1, 1'b0);
        BL = 1'b1;
        #5   RST = 1'b0;
        #20  SAE = 1'b1;
        #1   SAE = 1'b0;
             RST = 1'b1;
             BL  = 1'b0;
        #5   report("cut_short");

        // Supply
        read(1'b0, 1'b1);
        vdd_level = 1'b0;
        #1 report("supply_off");
        vdd_level = 1'b1;
        #1 report("supply_back");
        read(1'b0, 1'b1);
        report("read_after_supply");
        vdd_level = 1'bz;
        #1 report("supply_open");
        vdd_level = 1'b1;
        read(1'b1, 1'b0);
        vss_level = 1'b1;
        #1 report("ground_high");
        vss_level = 1'b0;
        read(1'b1, 1'b0);
        report("read_after_ground");

        $finish(0);
    end

endmodule
