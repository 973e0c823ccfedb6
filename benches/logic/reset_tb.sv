// Reset test of trim_reg
`timescale 1ns / 1ps
module reset_tb;
    localparam int HALF = 20;
    localparam int SHOWN = 20;
    localparam logic [4:0] RESET_CODE = 5'd7;

    logic rstn;
    logic csn;
    logic sclk = 1'b0;
    logic sdi;
    logic sdo;
    logic [4:0] cc;

    trim_reg dut (.RSTN(rstn), .CSN(csn), .SCLK(sclk), .SDI(sdi), .SDO(sdo), .CC(cc));

    logic expected_sdo;
    logic [4:0] expected_cc;
    int samples = 0;
    int unknown = 0;
    int wrong = 0;
    int shown = 0;

    // Count each output bit that is X or Z, and each known bit at the wrong level
    task automatic sample(string phase);
        logic [5:0] seen;
        logic [5:0] expected;
        seen = {sdo, cc};
        expected = {expected_sdo, expected_cc};
        samples++;
        for (int bit_index = 0; bit_index < 6; bit_index++) begin
            if ($isunknown(seen[bit_index])) unknown++;
            else if (seen[bit_index] !== expected[bit_index]) wrong++;
        end
        if (seen !== expected && shown < SHOWN) begin
            shown++;
            $display("MISMATCH t=%0t %s: SDO %b CC %b, expected %b and %b", $time, phase, sdo, cc,
                     expected_sdo, expected_cc);
        end
    endtask

    // Hold the inputs for a number of half periods, toggling SCLK if asked, and sample midway
    task automatic hold(int slots, bit toggle, string phase);
        repeat (slots) begin
            if (toggle) sclk = sclk === 1'b1 ? 1'b0 : 1'b1;
            #(HALF / 2);
            sample(phase);
            #(HALF / 2);
        end
    endtask

    // Send one 16-bit frame in SPI mode 0, expecting read data on SDO after the 8th edge
    task automatic frame(logic [15:0] word, logic [7:0] read_data, string phase);
        sclk = 1'b0;
        csn = 1'b0;
        sdi = word[15];
        expected_sdo = 1'b0;
        hold(1, 0, phase);
        for (int edge_index = 1; edge_index <= 16; edge_index++) begin
            sclk = 1'b1;
            if (edge_index == 16 && !word[15] && word[14:8] == 7'h00) expected_cc = word[4:0];
            hold(1, 0, phase);
            sclk = 1'b0;
            if (edge_index < 16) sdi = word[15 - edge_index];
            expected_sdo = word[15] && edge_index >= 8 && edge_index < 16 ? read_data[15 - edge_index] : 1'b0;
            if (edge_index == 16) csn = 1'b1;
            hold(1, 0, phase);
        end
        sdi = 1'b0;
    endtask

    initial begin
        $display("reset_tb: RSTN low from time 0");
        expected_sdo = 1'b0;
        expected_cc = RESET_CODE;

        // Leave X by nonblocking assignment, so that the asynchronous resets see an edge. SCLK
        // starts low without one, so that no clock edge at time 0 can hide a register left at X.
        rstn <= 1'b0;
        csn <= 1'b1;
        #(HALF / 2);
        sample("reset, CSN high, SCLK low, SDI X");
        #(HALF / 2);
        hold(3, 0, "reset, CSN high, SCLK low, SDI X");
        hold(8, 1, "reset, CSN high, SCLK toggling, SDI X");

        csn = 1'b0;
        hold(40, 1, "reset, CSN low, SCLK toggling, SDI X");
        sdi = 1'b1;
        hold(8, 1, "reset, CSN low, SCLK toggling, SDI high");
        sdi = 1'b0;
        hold(8, 1, "reset, CSN low, SCLK toggling, SDI low");
        csn = 1'bx;
        sdi = 1'bx;
        hold(8, 1, "reset, CSN X, SCLK toggling, SDI X");
        csn = 1'b1;
        sclk = 1'bx;
        hold(4, 0, "reset, CSN high, SCLK X, SDI X");
        csn = 1'b0;
        hold(4, 0, "reset, CSN low, SCLK X, SDI X");
        csn = 1'b1;
        sclk = 1'b0;
        hold(4, 1, "reset, CSN high, SCLK toggling, SDI X");

        // Release with CSN high and SCLK toggling
        $display("reset_tb: release with CSN high, %0d unknown so far", unknown);
        rstn = 1'b1;
        hold(20, 1, "released, CSN high, SCLK toggling, SDI X");
        sclk = 1'b0;
        frame({1'b1, 7'h00, 8'h00}, {3'b000, RESET_CODE}, "read of the code after reset");
        hold(2, 0, "idle");
        frame({1'b0, 7'h00, 8'h1A}, 8'h00, "write of code 26");
        hold(2, 0, "idle");

        // Reset again with CSN low, and release while it stays low
        $display("reset_tb: reset and release with CSN low, %0d unknown so far", unknown);
        csn = 1'b0;
        sdi = 1'bx;
        hold(1, 0, "CSN low, SDI X, before reset");
        rstn = 1'b0;
        expected_cc = RESET_CODE;
        hold(10, 1, "reset, CSN low, SCLK toggling, SDI X");
        rstn = 1'b1;
        hold(40, 1, "released, CSN low, SCLK toggling, SDI X");
        sclk = 1'b0;
        sdi = 1'b0;
        csn = 1'b1;
        hold(2, 0, "idle");
        frame({1'b1, 7'h00, 8'h00}, {3'b000, RESET_CODE}, "read of the code after the second reset");
        hold(2, 0, "idle");

        $display("SUMMARY reset_tb samples=%0d unknown=%0d wrong=%0d", samples, unknown, wrong);
        $finish(0);
    end
endmodule
