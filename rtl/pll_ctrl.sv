// Control logic of the phase ring PLL: sequencer, band search, lock, loss of reference and lanes.
module pll_ctrl (
    input  logic       rst_n,
    input  logic       ref_clk,
    input  logic       fb,
    input  logic       lockwin,

    // Register interface, reference domain
    input  logic       reg_write,
    input  logic [1:0] reg_address,
    input  logic [7:0] reg_write_data,
    output logic [7:0] reg_read_data,

    // Analog ports
    output logic [2:0] band,
    output logic [1:0] n,
    output logic       rst_ring,
    output logic       cp_hold,
    output logic [1:0] cp_preset,
    output logic [3:0] lane_en,
    output logic [3:0] lane_step,
    output logic [3:0] lane_dir,

    // Status
    output logic       lock,
    output logic       lor,
    output logic       lol,
    output logic       cal_fail,
    output logic       band_found
);

    // RESETS
    logic ref_reset_n, fb_reset_n;

    reset_sync ref_reset (.clock(ref_clk), .reset_n(rst_n), .out_n(ref_reset_n));
    reset_sync fb_reset (.clock(fb), .reset_n(rst_n), .out_n(fb_reset_n));

    // REGISTERS
    logic enable, override, restart, lol_event;
    logic [2:0] override_band;
    logic [15:0] targets;

    ctrl_registers registers (
        .ref_clk, .reset_n(ref_reset_n),
        .write(reg_write), .address(reg_address), .write_data(reg_write_data), .read_data(reg_read_data),
        .status({band_found, cal_fail, lol, lor, lock}), .band, .lol_event,
        .enable, .n_code(n), .override, .override_band, .targets, .restart, .lol_sticky(lol)
    );

    // SEQUENCER
    logic [7:0] count;
    logic spoiled, done, done_seen;
    logic search_lor_flag, search_lor_seen, lor_flag, lor_seen, locked, lock_seen;
    logic hold, lanes_on, gate, search_arm, loop_arm, lor_clear, search_lor_clear;

    sync2 done_sync (.clock(ref_clk), .reset_n(ref_reset_n), .in(done), .out(done_seen));
    sync2 search_lor_sync (.clock(ref_clk), .reset_n(ref_reset_n), .in(search_lor_flag), .out(search_lor_seen));
    sync2 lor_sync (.clock(ref_clk), .reset_n(ref_reset_n), .in(lor_flag), .out(lor_seen));
    sync2 lock_sync (.clock(ref_clk), .reset_n(ref_reset_n), .in(locked), .out(lock_seen));

    ctrl_sequencer sequencer (
        .ref_clk, .reset_n(ref_reset_n),
        .enable, .override, .override_band, .restart,
        .count, .spoiled, .done_seen, .search_lor_seen, .lor_seen, .lock_seen,
        .band, .rst_ring, .hold, .preset(cp_preset), .lanes_on,
        .gate, .search_arm, .loop_arm, .lor_clear, .search_lor_clear,
        .cal_fail, .band_found, .lol_event
    );

    assign lock = lock_seen;

    // FB DOMAIN
    logic ref_toggle;

    always_ff @(posedge ref_clk or negedge ref_reset_n)
        if (!ref_reset_n) ref_toggle <= 1'b0;
        else ref_toggle <= !ref_toggle;

    band_counter counter (
        .fb, .reset_n(fb_reset_n), .gate, .missing(search_lor_flag),
        .count, .spoiled, .done
    );

    search_lor search_loss (
        .fb, .ref_clk, .reset_n(fb_reset_n), .arm(search_arm), .clear(search_lor_clear), .flag(search_lor_flag)
    );

    lor_detect loop_loss (
        .fb, .reset_n(fb_reset_n), .ref_toggle, .arm(loop_arm), .clear(lor_clear), .flag(lor_flag)
    );

    lock_detect lock_detector (
        .fb, .reset_n(fb_reset_n), .lockwin, .arm(loop_arm), .locked
    );

    // LOSS OF REFERENCE ACTIONS
    // The flag holds the pump and parks the lanes with no reference edge to clock them.
    assign cp_hold = hold || lor_flag;
    assign lor = lor_flag || search_lor_flag;

    // LANES
    for (genvar lane = 0; lane < 4; lane++) begin : lanes
        assign lane_en[lane] = lanes_on && !lor_flag;

        lane_stepper stepper (
            .ref_clk, .reset_n(ref_reset_n), .ring_reset(rst_ring), .enable(lanes_on), .parked(lor_flag),
            .target(targets[4 * lane +: 4]),
            .step(lane_step[lane]), .dir(lane_dir[lane])
        );
    end

endmodule
