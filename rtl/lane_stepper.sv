// Moves one lane's phase code toward its target, one toggle of lane_step at a time.
module lane_stepper #(
    parameter int START_WAIT = 3,   // reference cycles after en, at least 15 ring cycles at N = 5
    parameter int STEP_GAP = 4      // reference cycles between toggles
) (
    input  logic       ref_clk,
    input  logic       reset_n,
    input  logic       ring_reset,  // rst_ring as driven
    input  logic       enable,      // the sequencer's lane enable
    input  logic       parked,      // loss-of-reference flag, fb domain
    input  logic [3:0] target,      // 0 to 8
    output logic       step,
    output logic       dir
);

    localparam int WAIT_WIDTH = $clog2(START_WAIT + 1);
    localparam int GAP_WIDTH = $clog2(STEP_GAP + 1);

    logic [WAIT_WIDTH-1:0] started;
    logic [GAP_WIDTH-1:0] gap;
    logic start_clear_n, running, pending, later;
    logic [3:0] code, distance;

    // START WAIT
    // The loss-of-reference flag parks the lane without a reference edge, so it also clears
    // the wait at once. It only falls while the sequencer holds enable low.
    assign start_clear_n = reset_n && !parked;

    always_ff @(posedge ref_clk or negedge start_clear_n)
        if (!start_clear_n) started <= '0;
        else if (!enable) started <= '0;
        else if (started != START_WAIT[WAIT_WIDTH-1:0]) started <= started + 1'b1;

    assign running = started == START_WAIT[WAIT_WIDTH-1:0];

    // DIRECTION
    // The shorter way round the nine phases; four or fewer steps later means later.
    assign distance = (target >= code) ? target - code : target + 4'd9 - code;
    assign later = distance <= 4'd4;

    // STEPS
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            code <= '0;
            step <= 1'b0;
            dir <= 1'b1;
            pending <= 1'b0;
            gap <= '0;
        end else if (ring_reset) begin
            code <= '0;
            step <= 1'b0;
            pending <= 1'b0;
            gap <= '0;
        end else begin
            if (gap != '0) gap <= gap - 1'b1;
            if (pending) begin
                pending <= 1'b0;
                if (running) begin
                    step <= !step;
                    code <= dir ? (code == 4'd8 ? 4'd0 : code + 1'b1) : (code == 4'd0 ? 4'd8 : code - 1'b1);
                    gap <= STEP_GAP[GAP_WIDTH-1:0];
                end
            end else if (running && gap == '0 && code != target) begin
                dir <= later;
                pending <= 1'b1;
            end
        end

endmodule
