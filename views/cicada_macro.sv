// ============================================================================
// cicada_macro.sv   blackbox of the cicada-rx LNA macro
// ============================================================================
// The macro is analog, so every pin is a plain wire and the module holds no
// behaviour. Its pins and directions must agree with the macro's LEF
// abstract and its xschem symbol (make views).

(* blackbox *)
module cicada_macro (
    input  wire RFIN,
    output wire RFOUT,
    input  wire HG,
    input  wire MG,
    input  wire WU,
    input  wire EN,
    input  wire IBIAS,
    inout  wire src,
    inout  wire VDD,
    inout  wire VSS
);
endmodule
