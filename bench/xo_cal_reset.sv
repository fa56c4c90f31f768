`timescale 1ns / 1ps

module xo_cal_reset;

    localparam int DWELL = 16384;
    localparam real HALF = 15258.789;
    localparam real PERIOD = 2.0 * HALF;

    logic clk = 1'b0;
    logic rst_n;
    logic amp_ok;
    logic [4:0] code;
    logic det_en, locked, fail, amp_ok_out, clk_en;

    xo_cal dut (
        .clk(clk),
        .rst_n(rst_n),
        .amp_ok(amp_ok),
        .code(code),
        .det_en(det_en),
        .locked(locked),
        .fail(fail),
        .amp_ok_out(amp_ok_out),
        .clk_en(clk_en)
    );

    initial rst_n = 1'b0;

    always #(HALF) clk = !clk;

    int failures = 0;
    int unknown = 0;
    string phase = "reset from time zero";
    integer seed = 7;

    // 1 ps after every edge and halfway between edges
    initial begin
        #0.001;
        forever begin
            if (^{code, det_en, locked, fail, amp_ok_out, clk_en} === 1'bx) begin
                unknown++;
                if (unknown <= 10)
                    $display("FAIL %s: unknown output, CODE %b DET_EN %b LOCKED %b FAIL %b AMP_OK %b CLK_EN %b (%0.3f ms)",
                             phase, code, det_en, locked, fail, amp_ok_out, clk_en, $realtime / 1.0e6);
            end
            #(HALF / 2);
        end
    end

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL %s: %s (%0.3f ms)", phase, message, $realtime / 1.0e6);
        end
    endtask

    task automatic check_reset_values();
        check(code === 5'd31 && det_en === 1'b1 && locked === 1'b0 && fail === 1'b0 && amp_ok_out === 1'b0 && clk_en === 1'b0,
              $sformatf("CODE %b DET_EN %b LOCKED %b FAIL %b AMP_OK %b CLK_EN %b, not the reset values",
                        code, det_en, locked, fail, amp_ok_out, clk_en));
    endtask

    // one random change a cycle, often within a picosecond of the rising edge or on it
    task automatic toggle(input int cycles, input bit unknowns);
        real offset;
        repeat (cycles) begin
            @(posedge clk);
            case ($random(seed) & 3)
                0: offset = 0.0;
                1: offset = 0.001;
                2: offset = PERIOD - 0.001;
                default: offset = (($random(seed) & 1023) + 1) * PERIOD / 1025.0;
            endcase
            #(offset);
            if (unknowns && ($random(seed) & 3) == 0) amp_ok = 1'bx;
            else amp_ok = $random(seed) & 1;
        end
    endtask

    initial begin
        repeat (8) @(posedge clk);
        phase = "reset, AMP_OK toggling and unknown";
        toggle(8, 1'b1);
        #1;
        check_reset_values();

        // a real comparator has decided by the release, so AMP_OK is known from here on
        amp_ok = 1'b1;

        phase = "after the release, AMP_OK toggling";
        @(posedge clk);
        #0.001;
        rst_n = 1'b1;
        toggle(64, 1'b0);

        phase = "after the release, AMP_OK high";
        @(posedge clk);
        #(HALF / 2);
        amp_ok = 1'b1;
        repeat (3 * DWELL) @(posedge clk);
        #1;
        check(code === 5'd28, $sformatf("CODE %0d three dwells after the release, expected 28", code));

        phase = "second reset, AMP_OK unknown";
        @(posedge clk);
        #(PERIOD - 0.001);
        rst_n = 1'b0;
        amp_ok = 1'bx;
        repeat (4) @(posedge clk);
        #1;
        check_reset_values();
        toggle(4, 1'b1);

        phase = "after the second release";
        @(negedge clk);
        amp_ok = 1'b0;
        rst_n = 1'b1;
        toggle(32, 1'b0);
        repeat (8) @(posedge clk);
        #1;

        failures += unknown;
        $display("unknown samples = %0d", unknown);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
