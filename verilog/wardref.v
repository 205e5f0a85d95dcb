(* blackbox *)
module wardref (
`ifdef USE_POWER_PINS
    inout  wire VDD,
    inout  wire VSS,
`endif
    input  wire EN,
    input  wire MODE,
    output wire VREF1,
    output wire VREF2
);
endmodule
