// ------------------------------------------------------------------------------------------
// dec_reset_tb.sv
// Reset test of the digital error correction
// ------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module dec_reset_tb;

  localparam real T = 100.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic [7:0] dh = 'x, dl = 'x;
  logic [1:0] flash = 'x;
  logic [9:0] word;
  logic       valid;

  dec dut (.clk, .rst_n, .dh, .dl, .flash, .word, .valid);

  always #(T / 2) clk = ~clk;

  int  unknown = 0, samples = 0, shown = 0;
  bit  watching = 0;
  wire [10:0] outs = {valid, word};

  // Unknown output bits
  // From 0.5 ns after rst_n falls, word and valid are sampled every 1 ns, half-way between
  // grid points so that no sample falls on a clock edge. Each X or Z bit of a sample counts.
  initial begin
    #0.5;
    forever begin
      if (watching) begin
        samples++;
        for (int i = 0; i < 11; i++) begin
          if (outs[i] === 1'bx || outs[i] === 1'bz) begin
            unknown++;
            if (shown < 10) begin
              $display("dec_reset_tb: %0t ps: valid = %b, word = %b", $time, valid, word);
              shown++;
            end
          end
        end
      end
      #1;
    end
  end

  int unsigned seed = 32'd1357;

  // Stimulus
  // rst_n and the inputs power up X. Reset is asserted in a high phase and held for four
  // periods with the inputs still X, then released in a low phase once the inputs are known.
  // The inputs then change every half period for 16 periods (a fixed-seed draw).
  initial begin
    repeat (2) @(posedge clk);
    #(T / 4) rst_n = 1'b0;
    watching = 1;
    repeat (4) @(posedge clk);
    @(negedge clk);
    #(T / 8);
    {dh, dl, flash} = 18'($urandom(seed));     // known inputs first, then release
    #(T / 8) rst_n = 1'b1;
    repeat (32) begin
      @(clk);
      #1 {dh, dl, flash} = 18'($urandom);
    end
    #(T / 4);
    $display("unknown_after_reset = %0d", unknown);
    $display("reset_samples = %0d", samples);
    $finish;
  end

endmodule
