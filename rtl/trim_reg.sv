// trim_reg: the Cc trim register behind a 3-wire serial port (CSN, SCLK, SDI, SDO)
//
// Frame: 16 bits, MSB first, sampled on rising SCLK with CSN low:
//   bit 15     read flag (1 = read, 0 = write)
//   bits 14:8  address
//   bits 7:0   data
// A write commits on the 16th rising edge. The bit counter stops at 16 until CSN rises, so a
// longer frame commits once and a shorter one commits nothing. A read drives the addressed
// register on SDO, MSB first, from the falling edge after the 8th rising edge, one bit per
// falling edge, so that the host samples D7 to D0 on rising edges 9 to 16 (SPI mode 0). SDO is
// low whenever it is not sending a read bit, and never floats.
//
// RSTN is asynchronous and active low. After it the port ignores SCLK until a frame starts,
// that is until CSN falls after having been high, so that a frame cut by the reset commits no
// misaligned word. PD does not reach this block: the code survives power-down.
//
// Registers: 0x00 Cc code (bits 4:0, read and write; bits 7:5 read 0), reset to the bank's
// reset code; 0x7F identifier (read only). Other addresses read 0 and ignore writes.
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

    // Frame logic is held in reset while CSN is high or RSTN is low
    logic frame_rstn;
    assign frame_rstn = RSTN & ~CSN;

    // Armed at the first CSN fall after RSTN, which only a CSN that has been high can give
    logic armed;
    always_ff @(negedge CSN or negedge RSTN)
        if (!RSTN) armed <= 1'b0;
        else armed <= 1'b1;

    // Bit counter, 0 to 16, stopping at 16 until CSN rises; shift register of the first 15 bits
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

    // The 16th rising edge commits a write to 0x00: shift holds bits 15 to 1, SDI is bit 0
    logic commit;
    assign commit = armed && count == 5'd15 && !shift[14] && shift[13:7] == ADDR_CODE;
    always_ff @(posedge SCLK or negedge RSTN)
        if (!RSTN) CC <= RESET_CODE;
        else if (commit) CC <= {shift[3:0], SDI};

    // Read data, chosen by the address once 8 bits are in (shift[7] flag, shift[6:0] address)
    logic [6:0] read_addr;
    logic [7:0] read_data;
    assign read_addr = shift[6:0];
    assign read_data = read_addr == ADDR_CODE ? {3'b000, CC} : read_addr == ADDR_ID ? ID : 8'h00;

    // Output shift register on falling SCLK: loaded after the 8th rising edge of a read,
    // shifted on the next 7 falling edges, cleared after the 16th
    logic [7:0] out_shift;
    always_ff @(negedge SCLK or negedge frame_rstn)
        if (!frame_rstn) out_shift <= '0;
        else if (count == 5'd8 && shift[7]) out_shift <= read_data;
        else if (count > 5'd8 && !done) out_shift <= {out_shift[6:0], 1'b0};
        else out_shift <= '0;
    assign SDO = out_shift[7];
endmodule
