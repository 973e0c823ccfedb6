// Cc trim register with a 3-wire serial port
`timescale 1ns / 1ps
module trim_reg #(
    parameter logic [4:0] RESET_CODE = 5'd7,   // the bank's reset code, 65 fF at tt
    parameter logic [7:0] ID = 8'hB1           // identifier read at 0x7F
) (
    input  logic       RSTN,
    input  logic       CSN,
    input  logic       SCLK,
    input  logic       SDI,
    output logic       SDO,
    output logic [4:0] CC
);
    localparam logic [6:0] ADDR_CODE = 7'h00;
    localparam logic [6:0] ADDR_ID = 7'h7F;

    // Hold the frame logic in reset between frames
    logic frame_rstn;
    assign frame_rstn = RSTN & ~CSN;

    // Arm at the first CSN fall after reset. A frame that RSTN cut in half must not commit a
    // misaligned word, and only a CSN that has been high since the reset can fall.
    logic armed;
    always_ff @(negedge CSN or negedge RSTN)
        if (!RSTN) armed <= 1'b0;
        else armed <= 1'b1;

    // Count the rising edges, stopping at 16 so that a long frame commits once
    logic [4:0] count;
    logic [14:0] shift;
    logic done;
    assign done = count[4];
    always_ff @(posedge SCLK or negedge frame_rstn)
        if (!frame_rstn) begin
            count <= '0;
            shift <= '0;
        end else if (armed && !done) begin
            count <= count + 5'd1;
            shift <= {shift[13:0], SDI};
        end

    // Commit a write to 0x00 on the 16th rising edge, with SDI as bit 0
    logic commit;
    assign commit = armed && count == 5'd15 && !shift[14] && shift[13:7] == ADDR_CODE;
    always_ff @(posedge SCLK or negedge RSTN)
        if (!RSTN) CC <= RESET_CODE;
        else if (commit) CC <= {shift[3:0], SDI};

    // Select the read data once the flag and address are in
    logic [6:0] read_addr;
    logic [7:0] read_data;
    assign read_addr = shift[6:0];
    assign read_data = read_addr == ADDR_CODE ? {3'b000, CC} : read_addr == ADDR_ID ? ID : 8'h00;

    // Shift the read data out on falling edges 8 to 15, and drive SDO low otherwise
    logic [7:0] out_shift;
    always_ff @(negedge SCLK or negedge frame_rstn)
        if (!frame_rstn) out_shift <= '0;
        else if (count == 5'd8 && shift[7]) out_shift <= read_data;
        else if (count > 5'd8 && !done) out_shift <= {out_shift[6:0], 1'b0};
        else out_shift <= '0;
    assign SDO = out_shift[7];
endmodule
