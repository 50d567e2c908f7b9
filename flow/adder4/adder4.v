// ==============================================================================
// adder4.v          4-bit ripple adder of fa_1 with zero and overflow flags
// ==============================================================================

`default_nettype none

module adder4 (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       cin,
    output wire [3:0] sum,
    output wire       cout,
    output wire       zero,
    output wire       overflow
);

    wire [4:0] carry;

    assign carry[0] = cin;
    assign cout     = carry[4];

    // ---- carry chain ---------------------------------------------------------
    // A mapper does not use a two-output cell, so the bits are placed by name.

    fa_1 bit0 (.A(a[0]), .B(b[0]), .CIN(carry[0]), .SUM(sum[0]), .COUT(carry[1]));
    fa_1 bit1 (.A(a[1]), .B(b[1]), .CIN(carry[1]), .SUM(sum[1]), .COUT(carry[2]));
    fa_1 bit2 (.A(a[2]), .B(b[2]), .CIN(carry[2]), .SUM(sum[2]), .COUT(carry[3]));
    fa_1 bit3 (.A(a[3]), .B(b[3]), .CIN(carry[3]), .SUM(sum[3]), .COUT(carry[4]));

    // ---- flags ---------------------------------------------------------------

    zero_flag     flag_zero     (.sum(sum), .zero(zero));
    overflow_flag flag_overflow (.carry_in(carry[3]), .carry_out(carry[4]), .overflow(overflow));

endmodule

// ---- zero flag ------------------------------------------------------------------

(* keep_hierarchy *)
module zero_flag (
    input  wire [3:0] sum,
    output wire       zero
);
    assign zero = ~|sum;
endmodule

// ---- overflow flag ----------------------------------------------------------------
// The carries differ unless both are high or both are low. Each half is a
// module of its own, because ABC maps the whole XOR onto nand2_1 and inv_1
// and would leave aoi21_1 out of the block.

module overflow_flag (
    input  wire carry_in,
    input  wire carry_out,
    output wire overflow
);
    wire both_low;

    carries_low    low    (.carry_in(carry_in), .carry_out(carry_out), .both_low(both_low));
    carries_differ differ (.carry_in(carry_in), .carry_out(carry_out), .both_low(both_low), .differ(overflow));
endmodule

(* keep_hierarchy *)
module carries_low (
    input  wire carry_in,
    input  wire carry_out,
    output wire both_low
);
    assign both_low = ~(carry_in | carry_out);
endmodule

(* keep_hierarchy *)
module carries_differ (
    input  wire carry_in,
    input  wire carry_out,
    input  wire both_low,
    output wire differ
);
    assign differ = ~((carry_in & carry_out) | both_low);
endmodule

`default_nettype wire
