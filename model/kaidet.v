// Kaidet brown-out and power-on reset macro, port view for a digital flow
(* blackbox *)
module kaidet (
    inout  wire vdd,
    inout  wire vss,
    input  wire vref,
    input  wire trim0,
    input  wire trim1,
    input  wire trim2,
    input  wire lp,
    output wire rst_n
);
endmodule
