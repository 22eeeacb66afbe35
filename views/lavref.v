// -----------------------------------------------------------------------------
// lavref.v   blackbox of the lavref reference macro
// -----------------------------------------------------------------------------
// VREF is an analog output of about 0.5 V that drives only gates (2 pF at
// most), and it sits at VSS while EN is low.

(* blackbox *)
module lavref (
    inout  wire VDD,
    inout  wire VSS,
    input  wire EN,
    output wire VREF
);
endmodule
