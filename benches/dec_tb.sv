// ------------------------------------------------------------------------------------------
// dec_tb.sv
// Self-checking testbench of the digital error correction
// ------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module dec_tb;

  localparam real T = 100.0;       // 10 MHz
  localparam real HOLD = 1.0;
  localparam int  Latency = 5;
  localparam int  MaxWords = 65536;
  localparam int  MinWords = 1000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [7:0] dh = 'x, dl = 'x;
  logic [1:0] flash = 'x;
  logic [9:0] word;
  logic       valid;

  dec dut (.clk, .rst_n, .dh, .dl, .flash, .word, .valid);

  always #(T / 2) clk = ~clk;

  // Vectors
  // "DH DL FLASH WORD" lines from tools/logic_vectors.py (+vectors=FILE), closed by "end N".
  // A missing file, a garbled or surplus line, or a wrong count stops the run through $fatal
  // before any figure is printed.
  logic [7:0] v_dh[MaxWords], v_dl[MaxWords];
  logic [1:0] v_flash[MaxWords];
  logic [9:0] v_word[MaxWords];
  int         nvec;

  task automatic read_vectors();
    string path, line, again;
    int fd, r, lineno, count, f, w;
    logic [7:0] h, l;
    bit ended;
    if (!$value$plusargs("vectors=%s", path)) path = "tests/cases/dec_vectors.txt";
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "dec_tb: cannot open the vector file %s", path);
    nvec = 0;
    lineno = 0;
    ended = 0;
    while (!$feof(fd)) begin
      r = $fgets(line, fd);
      if (r == 0) break;
      lineno++;
      if (ended) $fatal(1, "dec_tb: %s:%0d: a line after the end line", path, lineno);
      if (line[0] == "#") continue;
      if ($sscanf(line, "end %d", count) == 1) begin
        if ($sformatf("end %0d\n", count) != line || count != nvec)
          $fatal(1, "dec_tb: %s:%0d: end line '%s' does not match %0d vectors read",
                 path, lineno, line, nvec);
        ended = 1;
        continue;
      end
      r = $sscanf(line, "%b %b %d %d", h, l, f, w);
      again = $sformatf("%b %b %0d %0d\n", h, l, f, w);
      // Icarus 13 gives $isunknown({h, l}) = 1 for known automatic variables; the reduction
      // XOR is X exactly when a bit is.
      if (r != 4 || again != line || (^{h, l}) === 1'bx || f < 0 || f > 3 || w < 0 || w > 1023)
        $fatal(1, "dec_tb: %s:%0d: garbled line '%s'", path, lineno, line);
      if (nvec == MaxWords) $fatal(1, "dec_tb: %s holds more than %0d vectors", path, MaxWords);
      v_dh[nvec] = h;
      v_dl[nvec] = l;
      v_flash[nvec] = 2'(f);
      v_word[nvec] = 10'(w);
      nvec++;
    end
    $fclose(fd);
    if (!ended) $fatal(1, "dec_tb: %s has no end line (cut short?)", path);
    if (nvec < MinWords) $fatal(1, "dec_tb: %s holds %0d vectors, fewer than %0d", path, nvec,
                                MinWords);
  endtask

  // Drivers
  // Edge 1 is the first rising edge after reset release. Odd stage 2j - 1 of sample n and the
  // flash (j = 5) are driven from HOLD after the falling edge before edge n + j to HOLD after
  // that edge; even stage 2j from HOLD after edge n + j to HOLD after the next falling edge.
  // Outside those windows, and for samples outside the file, the codes are X, so a code taken
  // on the wrong edge turns the word to X.
  function automatic bit in_range(int n);
    return n >= 0 && n < nvec;
  endfunction

  // Stages first, first + 2, ... for edge e: sample e - (s + 1) / 2 for stage s, which is
  // e - j for both stage 2j - 1 and stage 2j. The flash goes with the odd stages.
  task automatic drive(int first, int e);
    for (int s = first; s <= 8; s += 2) begin
      int n = e - (s + 1) / 2;
      dh[s - 1] = in_range(n) ? v_dh[n][s - 1] : 1'bx;
      dl[s - 1] = in_range(n) ? v_dl[n][s - 1] : 1'bx;
    end
    if (first == 1) flash = in_range(e - Latency) ? v_flash[e - Latency] : 2'bxx;
  endtask

  task automatic clear(int first);
    for (int s = first; s <= 8; s += 2) begin
      dh[s - 1] = 1'bx;
      dl[s - 1] = 1'bx;
    end
    if (first == 1) flash = 2'bxx;
  endtask

  // Checking
  // The word of sample n is loaded at edge n + 5 and read at the next falling edge. It counts
  // as a mismatch if valid is not 1 or the word differs (X included), and valid must be 0
  // before edge 5.
  int mismatches = 0, words = 0, shown = 0;

  task automatic check(int e);
    int n = e - Latency;
    bit bad;
    if (n < 0) begin
      bad = (valid !== 1'b0);
      if (bad && shown < 10)
        $display("dec_tb: edge %0d: valid = %b before the pipeline is full", e, valid);
    end else begin
      bad = (valid !== 1'b1) || (word !== v_word[n]);
      if (valid === 1'b1) words++;
      if (bad && shown < 10)
        $display("dec_tb: edge %0d, sample %0d: valid = %b, word = %0d (%b), expected %0d",
                 e, n, valid, word, word, v_word[n]);
    end
    if (bad) begin
      mismatches++;
      shown++;
    end
  endtask

  initial begin
    read_vectors();

    // Reset, released in the low phase before edge 1
    repeat (3) @(posedge clk);
    @(negedge clk);
    #(T / 4) rst_n = 1'b1;
    drive(1, 1);
    for (int e = 1; e <= nvec - 1 + Latency; e++) begin
      @(posedge clk);
      #(HOLD);
      clear(1);
      drive(2, e);
      @(negedge clk);
      check(e);
      #(HOLD);
      clear(2);
      drive(1, e + 1);
    end

    $display("mismatches = %0d", mismatches);
    $display("words = %0d", words);
    $finish;
  end

endmodule
