// Trim decoder for the V_B generator and the in-phase trim.
// The 4-bit V_B code picks exactly one tap of the V_B string: sel is the one-hot
// decode of trim and sel_n its complement, which drive the two gates of each tap's
// transmission gate. The in-phase code switches binary-weighted units, so ip passes
// its bits through and ip_n gives their complements. While rst_n is low both codes
// are forced to the default code 8, so the wells and the units start at a known state.
module trim_decoder (
    input  logic [3:0]  trim,
    input  logic        rst_n,
    input  logic [3:0]  inphase,
    output logic [15:0] sel,
    output logic [15:0] sel_n,
    output logic [3:0]  ip,
    output logic [3:0]  ip_n
);

    localparam logic [3:0] DefaultCode = 4'd8;

    logic [3:0] code;

    assign code  = rst_n ? trim : DefaultCode;
    assign sel   = 16'd1 << code;
    assign sel_n = ~sel;

    assign ip    = rst_n ? inphase : DefaultCode;
    assign ip_n  = ~ip;

endmodule
