// ngspice d_cosim wrapper for sar with one port vector each way.
module sar_cosim (
    input  logic [2:0] inputs,   // {rst_n, cmp, clk}
    output logic [7:0] outputs   // {done, busy, code[5:0]}
);

    sar search (
        .clk   (inputs[0]),
        .cmp   (inputs[1]),
        .rst_n (inputs[2]),
        .code  (outputs[5:0]),
        .busy  (outputs[6]),
        .done  (outputs[7])
    );

endmodule
