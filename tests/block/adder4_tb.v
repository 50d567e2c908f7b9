// ==============================================================================
// adder4_tb.v       exhaustive bench of the adder block
// ==============================================================================

`timescale 1ns/1ps
`default_nettype none

module adder4_tb;

    // Hold each vector 20 ns. With the tt specify delays the slowest output
    // settles within 2.6 ns over every pair of successive vectors.
    localparam real SETTLE = 20.0;

    reg  [3:0] a;
    reg  [3:0] b;
    reg        cin;
    wire [3:0] sum;
    wire       cout;
    wire       zero;
    wire       overflow;

    reg  [4:0] total;
    reg  [3:0] expected_sum;
    reg        expected_cout;
    reg        expected_zero;
    reg        expected_overflow;
    integer    vector;
    integer    passed;

    adder4 dut (
        .a        (a),
        .b        (b),
        .cin      (cin),
        .sum      (sum),
        .cout     (cout),
        .zero     (zero),
        .overflow (overflow)
    );

    initial begin
        passed = 0;

        for (vector = 0; vector < 512; vector = vector + 1) begin
            {a, b, cin} = vector[8:0];
            #(SETTLE);

            // reference from the integer sum
            total             = a + b + cin;
            expected_sum      = total[3:0];
            expected_cout     = total[4];
            expected_zero     = (total[3:0] == 4'd0);
            expected_overflow = (a[3] == b[3]) && (total[3] != a[3]);

            // outputs against reference
            if (sum      !== expected_sum  || cout     !== expected_cout ||
                zero     !== expected_zero || overflow !== expected_overflow) begin
                $display("adder4_tb: mismatch at a=%b b=%b cin=%b", a, b, cin);
                $display("adder4_tb:   got      sum=%b cout=%b zero=%b overflow=%b",
                         sum, cout, zero, overflow);
                $display("adder4_tb:   expected sum=%b cout=%b zero=%b overflow=%b",
                         expected_sum, expected_cout, expected_zero, expected_overflow);
                $fatal(1, "adder4_tb: failed after %0d good vectors", passed);
            end
            passed = passed + 1;
        end

        $display("adder4_tb: %0d vectors passed", passed);
        $finish;
    end

endmodule

`default_nettype wire
