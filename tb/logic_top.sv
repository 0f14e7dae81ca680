`timescale 1ps/1ps
// Testbench top: pll_ctrl, a player for the ref, fb and lockwin edges, and output time stamps.
module logic_top;

    logic rst_n;
    logic ref_clk = 1'b0;
    logic fb = 1'b0;
    logic lockwin = 1'b0;
    logic reg_write = 1'b0;
    logic [1:0] reg_address = '0;
    logic [7:0] reg_write_data = '0;

    wire [7:0] reg_read_data;
    wire [2:0] band;
    wire [1:0] n, cp_preset;
    wire rst_ring, cp_hold, lock, lor, lol, cal_fail, band_found;
    wire [3:0] lane_en, lane_step, lane_dir;

    pll_ctrl dut (
        .rst_n, .ref_clk, .fb, .lockwin,
        .reg_write, .reg_address, .reg_write_data, .reg_read_data,
        .band, .n, .rst_ring, .cp_hold, .cp_preset, .lane_en, .lane_step, .lane_dir,
        .lock, .lor, .lol, .cal_fail, .band_found
    );

    // OUTPUTS AS ONE WORD
    wire [33:0] outputs = {reg_read_data[7:0], band, n, rst_ring, cp_hold, cp_preset, lane_en, lane_step, lane_dir,
                           lock, lor, lol, cal_fail, band_found};

    // EVENT PLAYER
    // Each slot holds the time in ps above bit 3, the pin in bits 2:1 (ref, fb, lockwin) and the
    // level in bit 0. Every change of play starts one batch.
    localparam int SLOTS = 32;
    logic [64*SLOTS-1:0] events = '0;
    logic [7:0] event_count = '0;
    logic play = 1'b0;
    logic [63:0] slot;

    always @(play) begin : player
        for (int index = 0; index < event_count; index++) begin
            slot = events[64 * index +: 64];
            if ((slot >> 3) > $time) #((slot >> 3) - $time);
            case (slot[2:1])
                2'd0: ref_clk = slot[0];
                2'd1: fb = slot[0];
                default: lockwin = slot[0];
            endcase
        end
    end

    // TIME STAMPS
    logic [63:0] lor_rise = '0, lock_rise = '0, hold_rise = '0;
    logic [63:0] en_change0 = '0, en_change1 = '0, en_change2 = '0, en_change3 = '0;
    logic [63:0] step_change0 = '0, step_change1 = '0, step_change2 = '0, step_change3 = '0;
    logic [63:0] dir_change0 = '0, dir_change1 = '0, dir_change2 = '0, dir_change3 = '0;

    always @(posedge lor) lor_rise = $time;
    always @(posedge lock) lock_rise = $time;
    always @(posedge cp_hold) hold_rise = $time;
    always @(lane_en[0]) en_change0 = $time;
    always @(lane_en[1]) en_change1 = $time;
    always @(lane_en[2]) en_change2 = $time;
    always @(lane_en[3]) en_change3 = $time;
    always @(lane_step[0]) step_change0 = $time;
    always @(lane_step[1]) step_change1 = $time;
    always @(lane_step[2]) step_change2 = $time;
    always @(lane_step[3]) step_change3 = $time;
    always @(lane_dir[0]) dir_change0 = $time;
    always @(lane_dir[1]) dir_change1 = $time;
    always @(lane_dir[2]) dir_change2 = $time;
    always @(lane_dir[3]) dir_change3 = $time;

endmodule
