// Self-checking testbench of compare_parity over every pair of inputs
`timescale 1ns / 1ps

module compare_parity_tb;
  localparam WIDTH = 8;
  localparam PAIRS = 1 << (2 * WIDTH);

  reg  [WIDTH-1:0] a;
  reg  [WIDTH-1:0] b;
  wire [WIDTH-1:0] x;
  wire             par;
  wire             eq;
  wire             gt;

  reg  [WIDTH-1:0] expected_x;
  reg              expected_par;
  reg              expected_eq;
  reg              expected_gt;
  reg              decided;
  integer          pair;
  integer          bit_index;
  integer          vectors;
  integer          mismatches;

  compare_parity #(.WIDTH(WIDTH)) dut (.A(a), .B(b), .X(x), .PAR(par), .EQ(eq), .GT(gt));

  // Reference, bit by bit from the most significant bit down
  task reference;
    begin
      expected_par = 1'b0;
      expected_eq  = 1'b1;
      expected_gt  = 1'b0;
      decided      = 1'b0;
      for (bit_index = WIDTH - 1; bit_index >= 0; bit_index = bit_index - 1) begin
        expected_x[bit_index] = (a[bit_index] != b[bit_index]) ? 1'b1 : 1'b0;
        if (a[bit_index])
          expected_par = ~expected_par;
        if (!decided && a[bit_index] != b[bit_index]) begin
          decided     = 1'b1;
          expected_eq = 1'b0;
          expected_gt = a[bit_index];
        end
      end
    end
  endtask

  initial begin
    vectors    = 0;
    mismatches = 0;
    for (pair = 0; pair < PAIRS; pair = pair + 1) begin
      a = pair[2*WIDTH-1:WIDTH];
      b = pair[WIDTH-1:0];
      #1;
      reference;
      vectors = vectors + 1;
      if (x !== expected_x || par !== expected_par || eq !== expected_eq || gt !== expected_gt) begin
        mismatches = mismatches + 1;
        if (mismatches <= 10)
          $display("mismatch: A=%0d B=%0d X=%b PAR=%b EQ=%b GT=%b, expected X=%b PAR=%b EQ=%b GT=%b",
                   a, b, x, par, eq, gt, expected_x, expected_par, expected_eq, expected_gt);
      end
    end
    $display("compare_parity_tb: %0d vectors, %0d mismatches", vectors, mismatches);
    if (vectors == 0 || vectors != PAIRS || mismatches != 0) begin
      $display("compare_parity_tb: FAIL");
      $fatal(1);
    end
    $display("compare_parity_tb: PASS");
    $finish;
  end
endmodule
