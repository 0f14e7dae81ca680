// Start-up sequencer and band search in the reference domain.
module ctrl_sequencer #(
    parameter int BIAS_CYCLES = 112,    // bias 0.96 us at ss, then vmid preset from 0 V
    parameter int SETTLE_CYCLES = 4,
    parameter int END_SETTLE_CYCLES = 8, // preset to vlo or vhi takes up to 76 ns
    parameter int PROBE_CYCLES = 32,
    parameter int PAIR_CYCLES = 64,
    parameter int RESULT_TIMEOUT = 16,  // no fb at all reads as a count of zero
    parameter int HOLDOVER_EDGES = 4,
    parameter int WIDTH = 8
) (
    input  logic             ref_clk,
    input  logic             reset_n,

    // Registers
    input  logic             enable,
    input  logic             override,
    input  logic [2:0]       override_band,
    input  logic             restart,

    // fb domain, through synchronisers where named seen
    input  logic [WIDTH-1:0] count,
    input  logic             spoiled,
    input  logic             done_seen,
    input  logic             search_lor_seen,
    input  logic             lor_seen,
    input  logic             lock_seen,

    // Analog ports
    output logic [2:0]       band,
    output logic             rst_ring,
    output logic             hold,
    output logic [1:0]       preset,
    output logic             lanes_on,

    // fb-domain controls
    output logic             gate,
    output logic             search_arm,
    output logic             loop_arm,
    output logic             lor_clear,
    output logic             search_lor_clear,

    // Status
    output logic             cal_fail,
    output logic             band_found,
    output logic             lol_event
);

    // PRESET CODES
    localparam logic [1:0] PRESET_OFF = 2'b00;
    localparam logic [1:0] PRESET_MID = 2'b01;
    localparam logic [1:0] PRESET_LOW = 2'b10;
    localparam logic [1:0] PRESET_HIGH = 2'b11;

    typedef enum logic [3:0] {
        IDLE, BIAS, SETTLE, COUNT, RESULT, CLOSE, RUN, HOLDOVER, RELEASE, SEARCH_LOST, FAILED
    } state_t;

    state_t state;
    logic [6:0] timer;
    logic [2:0] probe;                  // 0, 1 first probes, 2, 3 final pair, 4 end band, 5 back to vmid
    logic [2:0] pair_band;
    logic [WIDTH-1:0] pair_count;
    logic done_last;

    // RESULT OF A PROBE
    logic [WIDTH-1:0] window, distance_pair;

    assign window = (probe >= 3'd2) ? WIDTH'(PAIR_CYCLES) : WIDTH'(PROBE_CYCLES);
    assign distance_pair = (pair_count >= window) ? pair_count - window : window - pair_count;

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            state <= IDLE;
            timer <= '0;
            probe <= '0;
            pair_band <= '0;
            pair_count <= '0;
            done_last <= 1'b0;
            band <= '0;
            rst_ring <= 1'b1;
            hold <= 1'b1;
            preset <= PRESET_MID;
            lanes_on <= 1'b0;
            gate <= 1'b0;
            search_arm <= 1'b0;
            loop_arm <= 1'b0;
            lor_clear <= 1'b0;
            search_lor_clear <= 1'b0;
            cal_fail <= 1'b0;
            band_found <= 1'b0;
            lol_event <= 1'b0;
        end else begin
            lol_event <= 1'b0;
            if (state != RESULT) done_last <= done_seen;

            if (!enable) begin
                state <= IDLE;
                rst_ring <= 1'b1;
                hold <= 1'b1;
                preset <= PRESET_MID;
                lanes_on <= 1'b0;
                gate <= 1'b0;
                search_arm <= 1'b0;
                loop_arm <= 1'b0;
                cal_fail <= 1'b0;
                band_found <= 1'b0;
            end else if (restart && state != IDLE && state != BIAS) begin
                start_search();
            end else begin
                case (state)

                    IDLE: begin
                        state <= BIAS;
                        timer <= '0;
                    end

                    // BIAS SETTLE
                    BIAS: begin
                        timer <= timer + 1'b1;
                        if (timer == 7'(BIAS_CYCLES - 1)) start_search();
                    end

                    // BAND SEARCH
                    SETTLE: begin
                        timer <= timer + 1'b1;
                        if (search_lor_seen) search_lost();
                        else if (timer == 7'((probe >= 3'd4 ? END_SETTLE_CYCLES : SETTLE_CYCLES) - 1)) begin
                            if (probe == 3'd5) close_loop();
                            else begin
                                state <= COUNT;
                                timer <= '0;
                                gate <= 1'b1;
                            end
                        end
                    end

                    COUNT: begin
                        timer <= timer + 1'b1;
                        if (search_lor_seen) search_lost();
                        else if (timer == 7'(window - 1'b1)) begin
                            state <= RESULT;
                            timer <= '0;
                            gate <= 1'b0;
                        end
                    end

                    RESULT: begin
                        timer <= timer + 1'b1;
                        if (search_lor_seen) search_lost();
                        else if (done_seen != done_last || timer == 7'(RESULT_TIMEOUT - 1)) begin
                            done_last <= done_seen;
                            if (done_seen != done_last && spoiled) search_lost();
                            else if (done_seen == done_last) decide('0);
                            else decide(count);
                        end
                    end

                    // A count that ended while the reference was missing is thrown away here.
                    SEARCH_LOST: begin
                        if (!search_lor_seen) start_search();
                    end

                    // LOCK
                    CLOSE: begin
                        if (lor_seen) holdover();
                        else if (lock_seen) begin
                            state <= RUN;
                            lanes_on <= 1'b1;
                        end
                    end

                    RUN: begin
                        if (lor_seen) holdover();
                        else if (!lock_seen) begin
                            state <= CLOSE;
                            lanes_on <= 1'b0;
                            lol_event <= 1'b1;
                        end
                    end

                    // REFERENCE RETURNED
                    HOLDOVER: begin
                        timer <= timer + 1'b1;
                        if (timer == 7'(HOLDOVER_EDGES - 1)) begin
                            state <= RELEASE;
                            lor_clear <= !lor_clear;
                        end
                    end

                    RELEASE: begin
                        if (!lor_seen) begin
                            state <= CLOSE;
                            hold <= 1'b0;
                        end
                    end

                    FAILED: ;

                    default: state <= IDLE;
                endcase
            end
        end

    // STEPS OF THE SEARCH
    task automatic start_search();
        if (override) state <= CLOSE;
        else state <= SETTLE;
        timer <= '0;
        probe <= '0;
        band <= override ? override_band : 3'd3;
        rst_ring <= 1'b0;
        hold <= !override;
        preset <= override ? PRESET_OFF : PRESET_MID;
        lanes_on <= 1'b0;
        gate <= 1'b0;
        search_arm <= !override;
        loop_arm <= override;
        cal_fail <= 1'b0;
        band_found <= override;
    endtask

    task automatic search_lost();
        state <= SEARCH_LOST;
        gate <= 1'b0;
        search_lor_clear <= !search_lor_clear;
    endtask

    task automatic holdover();
        state <= HOLDOVER;
        timer <= '0;
        hold <= 1'b1;
        lanes_on <= 1'b0;
    endtask

    task automatic close_loop();
        state <= CLOSE;
        preset <= PRESET_OFF;
        hold <= 1'b0;
        search_arm <= 1'b0;
        loop_arm <= 1'b1;
        band_found <= 1'b1;
    endtask

    task automatic next_probe(input logic [2:0] next_band);
        state <= SETTLE;
        timer <= '0;
        probe <= probe + 1'b1;
        band <= next_band;
    endtask

    // Successive probes: band 3, then 1 or 5, then the even band of the bracketing pair and its
    // partner. The nearer of the final pair wins, ties to the faster band.
    task automatic decide(input logic [WIDTH-1:0] measured);
        logic enough;
        logic [2:0] chosen;
        logic [WIDTH-1:0] chosen_count;
        enough = measured >= window;
        case (probe)
            3'd0: next_probe(enough ? 3'd5 : 3'd1);
            3'd1: next_probe(enough ? band + 1'b1 : band - 1'b1);
            3'd2: begin
                pair_band <= band;
                pair_count <= measured;
                next_probe(enough ? band + 1'b1 : (band == 3'd0 ? 3'd1 : band - 1'b1));
            end
            3'd3: begin
                chosen = chosen_of(measured);
                chosen_count = chosen == band ? measured : pair_count;

                // An end band is recounted at its end level only when the target lies beyond it at vmid.
                // The recount drags C1 toward that level, and the loop would start from there.
                if ((chosen == 3'd0 && chosen_count < window) || (chosen == 3'd7 && chosen_count > window)) begin
                    state <= SETTLE;
                    timer <= '0;
                    probe <= 3'd4;
                    band <= chosen;
                    pair_count <= chosen_count;
                    preset <= chosen == 3'd0 ? PRESET_HIGH : PRESET_LOW;
                end else begin
                    band <= chosen;
                    close_loop();
                end
            end
            default: begin
                if ((band == 3'd0 && measured < window) || (band == 3'd7 && measured > window)) begin
                    state <= FAILED;
                    preset <= PRESET_MID;
                    search_arm <= 1'b0;
                    cal_fail <= 1'b1;
                end else if (distance_of(measured) < distance_pair) close_loop();
                else begin
                    // The recount at the end level came no nearer than the count at vmid, so the loop closes from vmid.
                    state <= SETTLE;
                    timer <= '0;
                    probe <= 3'd5;
                    preset <= PRESET_MID;
                end
            end
        endcase
    endtask

    function automatic logic [WIDTH-1:0] distance_of(input logic [WIDTH-1:0] measured);
        return (measured >= window) ? measured - window : window - measured;
    endfunction

    function automatic logic [2:0] chosen_of(input logic [WIDTH-1:0] measured);
        logic [WIDTH-1:0] distance;
        distance = distance_of(measured);
        if (distance < distance_pair || (distance == distance_pair && band < pair_band)) return band;
        return pair_band;
    endfunction

endmodule
