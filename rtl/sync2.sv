// Two-flop synchroniser for a level that crosses into the clock's domain.
module sync2 (
    input  logic clock,
    input  logic reset_n,
    input  logic in,
    output logic out
);

    logic first;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) {out, first} <= 2'b00;
        else {out, first} <= {first, in};

endmodule
