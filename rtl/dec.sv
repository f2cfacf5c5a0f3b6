// ------------------------------------------------------------------------------------------
// dec.sv
// 1.5-bit digital error correction, eight stages and flash
// ------------------------------------------------------------------------------------------
// Stage k (1 to 8) gives D_k as dh[k-1], dl[k-1]: D = +1 is 11, 0 is 01, -1 is 00, and the
// code 10 counts as D = 0, as the stage's own DAC decoder takes it. The output word is
// sum_k (dh + dl) 2^(9 - k) + flash, which never exceeds 1023.
//
// Odd and even stages sample on opposite phases, and each clears its decision in its own
// sampling phase. Counting rising edges of clk so that stage 1's decision of sample n is taken
// at edge n + 1, stage 2j - 1 is valid at edge n + j, stage 2j only while clk is high after
// edge n + j, and the flash at edge n + 5. Even stages are therefore taken on the falling edge,
// and the word of sample n leaves at edge n + 5.
`timescale 1ns / 1ps

module dec (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] dh,
    input  logic [7:0] dl,
    input  logic [1:0] flash,
    output logic [9:0] word,
    output logic       valid
);

  localparam int Latency = 5;

  // Even stages, taken while valid
  logic [7:0] dh_fall, dl_fall;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      dh_fall <= '0;
      dl_fall <= '0;
    end else begin
      for (int k = 1; k < 8; k += 2) begin
        dh_fall[k] <= dh[k];
        dl_fall[k] <= dl[k];
      end
    end

  // Stage codes at the rising edge
  // Odd stages (index 0, 2, 4, 6) straight from the pins, even ones from the falling-edge
  // registers, one edge later than their odd neighbour.
  logic [7:0][1:0] code;

  for (genvar k = 0; k < 8; k += 2) begin : g_code
    assign code[k]     = 2'(dh[k]) + 2'(dl[k]);
    assign code[k + 1] = 2'(dh_fall[k + 1]) + 2'(dl_fall[k + 1]);
  end

  // Alignment
  // Index k arrives at edge n + 1 + k/2, rounded down for odd stages and up for even ones
  // (through the falling-edge register); every code of sample n is lined up for edge n + 5.
  // Each line shifts towards index 0, which feeds the sum.
  logic [3:0][1:0] line0;
  logic [2:0][1:0] line1, line2;
  logic [1:0][1:0] line3, line4;
  logic [1:0]      line5, line6;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      line0 <= '0;
      line1 <= '0;
      line2 <= '0;
      line3 <= '0;
      line4 <= '0;
      line5 <= '0;
      line6 <= '0;
    end else begin
      line0 <= {code[0], line0[3:1]};
      line1 <= {code[1], line1[2:1]};
      line2 <= {code[2], line2[2:1]};
      line3 <= {code[3], line3[1]};
      line4 <= {code[4], line4[1]};
      line5 <= code[5];
      line6 <= code[6];
    end

  // Sum with one bit of overlap
  logic [9:0] sum;

  assign sum = {line0[0], 8'b0} + {1'b0, line1[0], 7'b0} + {2'b0, line2[0], 6'b0}
               + {3'b0, line3[0], 5'b0} + {4'b0, line4[0], 4'b0} + {5'b0, line5, 3'b0}
               + {6'b0, line6, 2'b0} + {7'b0, code[7], 1'b0} + {8'b0, flash};

  // Output register and fill count
  logic [2:0] fill;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      word  <= '0;
      fill  <= '0;
      valid <= 1'b0;
    end else begin
      word  <= sum;
      if (fill != 3'(Latency - 1)) fill <= fill + 3'd1;
      valid <= (fill == 3'(Latency - 1));
    end

endmodule
