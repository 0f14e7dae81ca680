// Register block in the reference domain, with a write strobe and a combinational read.
module ctrl_registers (
    input  logic        ref_clk,
    input  logic        reset_n,
    input  logic        write,
    input  logic [1:0]  address,
    input  logic [7:0]  write_data,
    output logic [7:0]  read_data,

    input  logic [4:0]  status,        // band_found, cal_fail, lol, lor, lock from bit 4 down
    input  logic [2:0]  band,
    input  logic        lol_event,

    output logic        enable,
    output logic [1:0]  n_code,
    output logic        override,
    output logic [2:0]  override_band,
    output logic [15:0] targets,
    output logic        restart,
    output logic        lol_sticky
);

    // ADDRESS MAP
    localparam logic [1:0] CONTROL = 2'd0;
    localparam logic [1:0] TARGETS_LOW = 2'd1;
    localparam logic [1:0] TARGETS_HIGH = 2'd2;
    localparam logic [1:0] STATUS = 2'd3;

    function automatic logic [3:0] clamp(input logic [3:0] phase);
        return (phase > 4'd8) ? 4'd8 : phase;
    endfunction

    logic control_write, settings_changed;

    assign control_write = write && address == CONTROL;
    assign settings_changed = write_data[2:1] != n_code || write_data[3] != override
                              || (write_data[3] && write_data[6:4] != override_band);

    // WRITES
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            enable <= 1'b0;
            n_code <= 2'd3;
            override <= 1'b0;
            override_band <= 3'd0;
            targets <= '0;
            restart <= 1'b0;
            lol_sticky <= 1'b0;
        end else begin
            restart <= control_write && enable && write_data[0] && settings_changed;
            if (control_write) begin
                enable <= write_data[0];
                n_code <= write_data[2:1];
                override <= write_data[3];
                override_band <= write_data[6:4];
            end
            if (write && address == TARGETS_LOW) targets[7:0] <= {clamp(write_data[7:4]), clamp(write_data[3:0])};
            if (write && address == TARGETS_HIGH) targets[15:8] <= {clamp(write_data[7:4]), clamp(write_data[3:0])};

            // Loss of lock stays set until a one is written to its bit.
            if (lol_event) lol_sticky <= 1'b1;
            else if (write && address == STATUS && write_data[2]) lol_sticky <= 1'b0;
        end

    // READS
    assign read_data = (address == CONTROL) ? {1'b0, override_band, override, n_code, enable}
                     : (address == TARGETS_LOW) ? targets[7:0]
                     : (address == TARGETS_HIGH) ? targets[15:8]
                     : {band, status};

endmodule
