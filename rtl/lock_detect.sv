// Lock from 32 consecutive lockwin cycles, loss of lock from four misses in any 32.
module lock_detect #(
    parameter int LOCK_CYCLES = 32,
    parameter int WINDOW = 32,
    parameter int MISS_LIMIT = 4
) (
    input  logic fb,
    input  logic reset_n,      // released on fb
    input  logic lockwin,      // from the divider, valid at fb's falling edge
    input  logic arm,          // reference domain
    output logic locked
);

    localparam int RUN_WIDTH = $clog2(LOCK_CYCLES + 1);
    localparam int MISS_WIDTH = $clog2(WINDOW + 1);

    logic arm_first, armed, taken, miss;
    logic [RUN_WIDTH-1:0] run;
    logic [WINDOW-1:0] history;
    logic [MISS_WIDTH-1:0] misses, misses_next;

    // lockwin settles only 1.5 ring periods after fb rises, so it is taken into a flop at the
    // falling edge and counted one fb cycle later, which leaves the count a whole fb period.
    assign miss = !taken;
    assign misses_next = misses + miss - history[WINDOW-1];

    always_ff @(negedge fb or negedge reset_n)
        if (!reset_n) begin
            {armed, arm_first} <= 2'b00;
            taken <= 1'b0;
            run <= '0;
            history <= '0;
            misses <= '0;
            locked <= 1'b0;
        end else begin
            {armed, arm_first} <= {arm_first, arm};
            taken <= lockwin;
            if (!armed) begin
                run <= '0;
                history <= '0;
                misses <= '0;
                locked <= 1'b0;
            end else begin
                history <= {history[WINDOW-2:0], miss};
                misses <= misses_next;
                if (!locked) begin
                    run <= miss ? '0 : (run == LOCK_CYCLES[RUN_WIDTH-1:0] ? run : run + 1'b1);
                    if (!miss && run == LOCK_CYCLES[RUN_WIDTH-1:0] - 1'b1) locked <= 1'b1;
                end else if (misses_next >= MISS_LIMIT[MISS_WIDTH-1:0]) begin
                    run <= '0;
                    locked <= 1'b0;
                end
            end
        end

endmodule
