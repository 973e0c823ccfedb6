module trim_reg (
    input logic RSTN,
    input logic CSN
    output logic SDO
);
endmodule
