// Raw 1.5-bit decisions of six stages and the 2-bit flash to an 8-bit code.
// Every input is captured on the rising clk edge. Stage-B decisions (2, 4, 6) change shortly
// after that edge, so they are captured one cycle late on purpose, and the capture clock must
// meet the hold window given in the Operation section of the FirstPairShare description; the
// deskew depths below (3, 2, 2, 1, 1, 0 after capture) line every stage up with the flash.
module correction (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [6:1] high,
    input  logic [6:1] low,
    input  logic [2:0] flash,
    output logic [7:0] code
);

  logic [6:1] high_q, low_q;
  logic [2:0] flash_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      high_q  <= '0;
      low_q   <= '0;
      flash_q <= '0;
    end else begin
      high_q  <= high;
      low_q   <= low;
      flash_q <= flash;
    end
  end

  // deskew
  logic [1:0] aligned[1:6];

  for (genvar stage = 1; stage <= 6; stage++) begin : g_stage
    localparam int Depth = 3 - stage / 2;
    logic [1:0] decision;
    assign decision = {1'b0, high_q[stage]} + {1'b0, low_q[stage]};

    if (Depth == 0) begin : g_direct
      assign aligned[stage] = decision;
    end else begin : g_delay
      logic [2*Depth-1:0] chain;
      always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) chain <= '0;
        else if (Depth == 1) chain <= decision;
        else chain <= {chain[2*Depth-3:0], decision};
      end
      assign aligned[stage] = chain[2*Depth-1-:2];
    end
  end

  // shift and add
  logic [7:0] sum;
  assign sum = {aligned[1], 6'd0} + {1'b0, aligned[2], 5'd0} + {2'b0, aligned[3], 4'd0}
             + {3'b0, aligned[4], 3'd0} + {4'b0, aligned[5], 2'd0} + {5'b0, aligned[6], 1'b0}
             + {7'd0, flash_q[2]} + {7'd0, flash_q[1]} + {7'd0, flash_q[0]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) code <= '0;
    else code <= sum;
  end

endmodule
