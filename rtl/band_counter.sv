// Counts fb rising edges while the reference-domain gate is open and hands the count back.
module band_counter #(
    parameter int WIDTH = 8
) (
    input  logic             fb,
    input  logic             reset_n,      // released on fb
    input  logic             gate,         // reference domain
    input  logic             missing,      // reference lost during search, fb domain
    output logic [WIDTH-1:0] count,
    output logic             spoiled,
    output logic             done          // toggles when count and spoiled are ready
);

    logic gate_now, gate_last, spoiled_now;
    logic [WIDTH-1:0] running;

    sync2 gate_sync (.clock(fb), .reset_n, .in(gate), .out(gate_now));

    always_ff @(posedge fb or negedge reset_n)
        if (!reset_n) begin
            gate_last <= 1'b0;
            running <= '0;
            spoiled_now <= 1'b0;
            count <= '0;
            spoiled <= 1'b0;
            done <= 1'b0;
        end else begin
            gate_last <= gate_now;

            // COUNT
            if (gate_now && !gate_last) begin
                running <= 1;
                spoiled_now <= missing;
            end else if (gate_now) begin
                if (running != '1) running <= running + 1'b1;
                if (missing) spoiled_now <= 1'b1;
            end

            // HAND BACK
            if (!gate_now && gate_last) begin
                count <= running;
                spoiled <= spoiled_now || missing;
                done <= !done;
            end
        end

endmodule
