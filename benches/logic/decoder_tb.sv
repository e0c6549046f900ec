// Self-checking testbench of the trim decoder against a reference decode
module decoder_tb;

    localparam int Outputs = 16;
    localparam int Bits = 4;
    localparam int Codes = 16;
    localparam int DefaultCode = 8;
    localparam int ReportLimit = 16;

    logic [3:0]         trim;
    logic               rst_n;
    logic [3:0]         inphase;
    logic [Outputs-1:0] sel;
    logic [Outputs-1:0] sel_n;
    logic [Bits-1:0]    ip;
    logic [Bits-1:0]    ip_n;

    trim_decoder dut (
        .trim    (trim),
        .rst_n   (rst_n),
        .inphase (inphase),
        .sel     (sel),
        .sel_n   (sel_n),
        .ip      (ip),
        .ip_n    (ip_n)
    );

    // The code that both references decode: the pins once released, else the default
    function automatic int chosen_code(int code, bit released);
        if (released)
            return code;
        return DefaultCode;
    endfunction

    // Reference select lines, built one position at a time
    function automatic logic [Outputs-1:0] expected_sel(int code, bit released);
        logic [Outputs-1:0] lines;
        for (int position = 0; position < Outputs; position++)
            lines[position] = (position == chosen_code(code, released));
        return lines;
    endfunction

    // Reference in-phase bits, one weight at a time
    function automatic logic [Bits-1:0] expected_ip(int code, bit released);
        logic [Bits-1:0] bits;
        for (int weight = 0; weight < Bits; weight++)
            bits[weight] = ((chosen_code(code, released) / (1 << weight)) % 2) == 1;
        return bits;
    endfunction

    // failures counts wrong output bits over all four buses, not vectors
    int failures = 0;
    int vectors = 0;
    int reported = 0;

    initial begin
        for (int released = 1; released >= 0; released--) begin
            for (int code = 0; code < Codes; code++) begin
                for (int inphase_code = 0; inphase_code < Codes; inphase_code++) begin
                    logic [Outputs-1:0] want_sel;
                    logic [Bits-1:0] want_ip;
                    int wrong;

                    trim    = 4'(code);
                    inphase = 4'(inphase_code);
                    rst_n   = 1'(released);
                    #1;

                    want_sel = expected_sel(code, released != 0);
                    want_ip  = expected_ip(inphase_code, released != 0);
                    wrong = $countones(sel ^ want_sel) + $countones(sel_n ^ ~want_sel)
                          + $countones(ip ^ want_ip) + $countones(ip_n ^ ~want_ip);

                    // A broken decoder fails most vectors, so only the first few are printed.
                    if (wrong != 0 && reported < ReportLimit) begin
                        string notes;
                        notes = "";
                        if (!$onehot(sel))
                            notes = {notes, ", sel not one-hot"};
                        if (sel_n !== ~sel)
                            notes = {notes, ", sel_n not the complement of sel"};
                        if (ip_n !== ~ip)
                            notes = {notes, ", ip_n not the complement of ip"};
                        $fdisplay(32'h8000_0002,
                                  "decoder_tb: code %0d inphase %0d rst_n %0d: expected sel %016b sel_n %016b ip %04b ip_n %04b, got sel %016b sel_n %016b ip %04b ip_n %04b%s",
                                  code, inphase_code, released, want_sel, ~want_sel, want_ip, ~want_ip,
                                  sel, sel_n, ip, ip_n, notes);
                        reported++;
                    end
                    failures += wrong;
                    vectors++;
                end
            end
        end

        $display("vectors = %0d", vectors);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
