// Self-checking testbench of the trim decoder against a reference decode
module decoder_tb;

    localparam int Outputs = 16;
    localparam int DefaultCode = 8;

    logic [3:0]         trim;
    logic               rst_n;
    logic [Outputs-1:0] sel;
    logic [Outputs-1:0] sel_n;

    trim_decoder dut (
        .trim  (trim),
        .rst_n (rst_n),
        .sel   (sel),
        .sel_n (sel_n)
    );

    // Reference select lines, built one position at a time
    function automatic logic [Outputs-1:0] expected_sel(int code, bit released);
        logic [Outputs-1:0] lines;
        int chosen;
        if (released)
            chosen = code;
        else
            chosen = DefaultCode;
        for (int position = 0; position < Outputs; position++)
            lines[position] = (position == chosen);
        return lines;
    endfunction

    // failures counts wrong output bits (sel and sel_n together), not vectors
    int failures = 0;
    int vectors = 0;

    initial begin
        for (int released = 1; released >= 0; released--) begin
            for (int code = 0; code < Outputs; code++) begin
                logic [Outputs-1:0] want;
                int wrong;

                trim  = 4'(code);
                rst_n = 1'(released);
                #1;

                want  = expected_sel(code, released != 0);
                wrong = $countones(sel ^ want) + $countones(sel_n ^ ~want);
                if (wrong != 0) begin
                    string notes;
                    notes = "";
                    if (!$onehot(sel))
                        notes = {notes, ", sel not one-hot"};
                    if (sel_n !== ~sel)
                        notes = {notes, ", sel_n not the complement of sel"};
                    $fdisplay(32'h8000_0002,
                              "decoder_tb: code %0d rst_n %0d: expected sel %016b sel_n %016b, got sel %016b sel_n %016b%s",
                              code, released, want, ~want, sel, sel_n, notes);
                end
                failures += wrong;
                vectors++;
            end
        end

        $display("vectors = %0d", vectors);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
