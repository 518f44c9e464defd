// First-order trim modulator

`timescale 1ns / 1ps

module bacrys_sigma_delta (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [6:0] code,
    output logic [3:0] trim
);

  logic [2:0] residue;
  logic [3:0] sum;

  // Carry the fraction into the whole code. The code never exceeds 15.0, so trim cannot wrap.
  assign sum = {1'b0, residue} + {1'b0, code[2:0]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      residue <= 3'd0;
      trim    <= 4'd0;
    end else begin
      residue <= sum[2:0];
      trim    <= code[6:3] + {3'd0, sum[3]};
    end
  end

endmodule
