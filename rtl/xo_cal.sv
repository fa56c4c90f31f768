`timescale 1ns / 1ps

module xo_cal #(
    parameter int DWELL = 16384,
    parameter int WINDOW = 256
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       amp_ok,
    output logic [4:0] code,
    output logic       det_en,
    output logic       locked,
    output logic       fail,
    output logic       amp_ok_out,
    output logic       clk_en
);

    localparam int COUNT_BITS = $clog2(DWELL);
    localparam logic [4:0] TOP = 5'd31;

    typedef enum logic [1:0] {
        TOP_CODE,
        STEP_DOWN,
        STEP_UP,
        CONFIRM
    } state_t;

    state_t state;
    logic [COUNT_BITS-1:0] count;
    logic [1:0] sync;
    logic window_ok;
    logic searching;

    // the comparator can resolve late when its inputs are equal
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else sync <= {sync[0], amp_ok};
    end

    wire amp_ok_sync = sync[1];
    wire dwell_end = count == COUNT_BITS'(DWELL - 1);
    wire in_window = count >= COUNT_BITS'(DWELL - WINDOW);
    wire kept = window_ok && amp_ok_sync;
    wire [4:0] code_up = code == TOP ? TOP : code + 5'd1;
    wire [5:0] lock_sum = {1'b0, code} + 6'd2;
    wire [4:0] lock_code = lock_sum > 6'd31 ? TOP : lock_sum[4:0];

    assign searching = !locked;

    // dwell counter, held once locked
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) count <= '0;
        else if (searching) count <= dwell_end ? '0 : count + 1'b1;
    end

    // every flag of the last WINDOW cycles must be high
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) window_ok <= 1'b1;
        else if (dwell_end) window_ok <= 1'b1;
        else if (in_window && !amp_ok_sync) window_ok <= 1'b0;
    end

    // search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= TOP_CODE;
            code <= TOP;
            locked <= 1'b0;
            fail <= 1'b0;
        end else if (searching && dwell_end) begin
            unique case (state)
                TOP_CODE:
                    if (!kept) begin
                        fail <= 1'b1;
                    end else begin
                        fail <= 1'b0;
                        code <= code - 5'd1;
                        state <= STEP_DOWN;
                    end
                STEP_DOWN:
                    if (!kept) begin
                        code <= code_up;
                        state <= STEP_UP;
                    end else if (code == 5'd0) begin
                        code <= lock_code;
                        state <= CONFIRM;
                    end else begin
                        code <= code - 5'd1;
                    end
                STEP_UP:
                    if (kept) begin
                        code <= lock_code;
                        state <= CONFIRM;
                    end else begin
                        fail <= code == TOP;
                        code <= code_up;
                    end
                CONFIRM:
                    if (kept) begin
                        locked <= 1'b1;
                        fail <= 1'b0;
                    end else begin
                        fail <= code == TOP;
                        code <= code_up;
                    end
                default: state <= TOP_CODE;
            endcase
        end
    end

    // the detector stops while CLK is low, between two decisions
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) det_en <= 1'b1;
        else det_en <= !locked;
    end

    assign amp_ok_out = locked || amp_ok_sync;

    // CLK_OUT is released by the first amplitude-OK after reset and held again while FAIL is set
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) clk_en <= 1'b0;
        else if (fail) clk_en <= 1'b0;
        else if (amp_ok_sync) clk_en <= 1'b1;
    end

endmodule
