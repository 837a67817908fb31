// Kaidet dual-domain variant, port view for a digital flow
(* blackbox *)
module kaidet_dual (
    inout  wire vdd,
    inout  wire vss,
    inout  wire vddio,
    input  wire vref,
    input  wire trim0,
    input  wire trim1,
    input  wire trim2,
    input  wire io_trim0,
    input  wire io_trim1,
    input  wire io_trim2,
    input  wire lp,
    output wire rst_n,
    output wire io_rst_n
);
endmodule
