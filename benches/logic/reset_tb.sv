`timescale 1ns / 1ps
// Reset test of the trim decoder with unknown and floating trim pins
module reset_tb;

    localparam int Outputs = 16;
    localparam logic [Outputs-1:0] DefaultSel = 16'h0100;

    logic [3:0]         trim;
    logic               rst_n;
    wire  [Outputs-1:0] sel;
    wire  [Outputs-1:0] sel_n;

    trim_decoder dut (
        .trim  (trim),
        .rst_n (rst_n),
        .sel   (sel),
        .sel_n (sel_n)
    );

    function automatic logic level(int choice);
        case (choice)
            0: return 1'b0;
            1: return 1'b1;
            2: return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    // unknowns counts x or z output bits, wrong counts known bits off code 8
    int unknowns = 0;
    int wrong = 0;
    int vectors = 0;

    // Every pin takes 0, 1, x and z, so the patterns include all x, all z and their mixes.
    initial begin
        rst_n = 1'b0;
        for (int pattern = 0; pattern < 256; pattern++) begin
            int unknown_bits;
            int wrong_bits;

            for (int pin = 0; pin < 4; pin++)
                trim[pin] = level((pattern >> (2 * pin)) & 3);
            #10;

            unknown_bits = 0;
            wrong_bits = 0;
            for (int position = 0; position < Outputs; position++) begin
                if ($isunknown(sel[position]))
                    unknown_bits++;
                else if (sel[position] !== DefaultSel[position])
                    wrong_bits++;
                if ($isunknown(sel_n[position]))
                    unknown_bits++;
                else if (sel_n[position] !== !DefaultSel[position])
                    wrong_bits++;
            end

            if (unknown_bits != 0 || wrong_bits != 0)
                $fdisplay(32'h8000_0002,
                          "reset_tb: trim %b rst_n %b: expected sel %016b sel_n %016b, got sel %016b sel_n %016b",
                          trim, rst_n, DefaultSel, ~DefaultSel, sel, sel_n);
            unknowns += unknown_bits;
            wrong += wrong_bits;
            vectors++;
        end

        $display("vectors = %0d", vectors);
        $display("unknowns = %0d", unknowns);
        $display("wrong = %0d", wrong);
        $finish;
    end

endmodule
