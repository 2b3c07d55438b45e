`timescale 1ns / 1ps
// Replays decisions captured from the transistor run, one line per rising clk edge:
// six high bits (stage 1 first), six low bits, three flash bits. Writes the code after each edge.
module replay_tb;
  logic clk = 1'b0, rst_n = 1'b1;
  logic [6:1] high, low;
  logic [2:0] flash;
  logic [7:0] code;
  logic [14:0] vectors[0:4095];
  int count, out;
  string source, target;

  correction dut (.*);

  initial begin
    if (!$value$plusargs("vectors=%s", source) || !$value$plusargs("count=%d", count) ||
        !$value$plusargs("codes=%s", target)) begin
      $display("replay_tb: needs +vectors= +count= +codes=");
      $fatal(1);
    end
    $readmemb(source, vectors, 0, count - 1);
    out = $fopen(target, "w");
    high = '0;
    low = '0;
    flash = '0;
    #1 rst_n = 1'b0;
    #1 rst_n = 1'b1;
    for (int edge_index = 0; edge_index < count; edge_index++) begin
      if ($isunknown(vectors[edge_index])) begin
        $display("replay_tb: vector %0d is missing or unknown", edge_index);
        $fatal(1);
      end
      {high, low, flash} = vectors[edge_index];
      #3 clk = 1'b1;
      #1;
      if ($isunknown(code)) begin
        $display("replay_tb: unknown code after edge %0d", edge_index);
        $fatal(1);
      end
      $fdisplay(out, "%0d", code);
      #1 clk = 1'b0;
    end
    $fclose(out);
    $finish;
  end
endmodule
