// Trim decoder for the V_B generator.
// The 4-bit trim code picks exactly one tap of the V_B string: sel is the one-hot
// decode of the code and sel_n its complement, which drive the two gates of each
// tap's transmission gate. While rst_n is low the decoder selects the default
// code 8 whatever trim holds, so the wells start at a known bias.
module trim_decoder (
    input  logic [3:0]  trim,
    input  logic        rst_n,
    output logic [15:0] sel,
    output logic [15:0] sel_n
);

    localparam logic [3:0] DefaultCode = 4'd8;

    logic [3:0] code;

    assign code  = rst_n ? trim : DefaultCode;
    assign sel   = 16'd1 << code;
    assign sel_n = ~sel;

endmodule
