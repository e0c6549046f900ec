`timescale 1ns / 1ps
// Reset test of the trim decoder with unknown and floating code pins
module reset_tb;

    localparam int Outputs = 16;
    localparam int Bits = 4;
    localparam int Pins = 8;
    localparam int ReportLimit = 16;
    localparam logic [Outputs-1:0] DefaultSel = 16'h0100;
    localparam logic [Bits-1:0] DefaultIp = 4'b1000;

    logic [3:0]         trim;
    logic               rst_n;
    logic [3:0]         inphase;
    wire  [Outputs-1:0] sel;
    wire  [Outputs-1:0] sel_n;
    wire  [Bits-1:0]    ip;
    wire  [Bits-1:0]    ip_n;

    trim_decoder dut (
        .trim    (trim),
        .rst_n   (rst_n),
        .inphase (inphase),
        .sel     (sel),
        .sel_n   (sel_n),
        .ip      (ip),
        .ip_n    (ip_n)
    );

    function automatic logic level(int choice);
        case (choice)
            0: return 1'b0;
            1: return 1'b1;
            2: return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    // One output bit against its reset value, as 0 (right), 1 (wrong) or 2 (unknown)
    function automatic int judge(logic value, logic want);
        if ($isunknown(value))
            return 2;
        return (value !== want) ? 1 : 0;
    endfunction

    // unknowns counts x or z output bits, wrong counts known bits off code 8
    int unknowns = 0;
    int wrong = 0;
    int vectors = 0;
    int reported = 0;

    // Each of the eight code pins takes 0, 1, x and z, so the patterns include all x,
    // all z and every mix of the two codes.
    initial begin
        rst_n = 1'b0;
        for (int pattern = 0; pattern < (1 << (2 * Pins)); pattern++) begin
            int verdicts[3];

            for (int pin = 0; pin < 4; pin++) begin
                trim[pin]    = level((pattern >> (2 * pin)) & 3);
                inphase[pin] = level((pattern >> (2 * (pin + 4))) & 3);
            end
            #10;

            verdicts = '{0, 0, 0};
            for (int position = 0; position < Outputs; position++) begin
                verdicts[judge(sel[position], DefaultSel[position])]++;
                verdicts[judge(sel_n[position], !DefaultSel[position])]++;
            end
            for (int weight = 0; weight < Bits; weight++) begin
                verdicts[judge(ip[weight], DefaultIp[weight])]++;
                verdicts[judge(ip_n[weight], !DefaultIp[weight])]++;
            end

            // A broken decoder fails most patterns, so only the first few are printed.
            if ((verdicts[1] != 0 || verdicts[2] != 0) && reported < ReportLimit) begin
                $fdisplay(32'h8000_0002,
                          "reset_tb: trim %b inphase %b rst_n %b: expected sel %016b sel_n %016b ip %04b ip_n %04b, got sel %016b sel_n %016b ip %04b ip_n %04b",
                          trim, inphase, rst_n, DefaultSel, ~DefaultSel, DefaultIp, ~DefaultIp,
                          sel, sel_n, ip, ip_n);
                reported++;
            end
            wrong += verdicts[1];
            unknowns += verdicts[2];
            vectors++;
        end

        $display("vectors = %0d", vectors);
        $display("unknowns = %0d", unknowns);
        $display("wrong = %0d", wrong);
        $finish;
    end

endmodule
