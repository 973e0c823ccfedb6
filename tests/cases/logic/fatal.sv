// Design that stops the simulation with an error
`timescale 1ns / 1ps
module trim_reg (
    input logic RSTN,
    input logic CSN,
    input logic SCLK,
    input logic SDI,
    output logic SDO,
    output logic [4:0] CC
);
    assign SDO = 1'b0;
    assign CC = 5'd7;
    initial #1 $fatal(1, "stopped by the case");
endmodule
