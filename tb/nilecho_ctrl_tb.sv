// Self-checking testbench of the control against its mode table.
`timescale 1ns / 100ps

module nilecho_ctrl_tb;

  localparam int SETTLE = 20;  // ns after each pin change, many annotated cell delays
  localparam int REPORTED = 20;  // failures printed in full

  logic       en;
  logic       tx;
  logic [1:0] gain;
  wire        az, azb, ga, gab, gb, gbb, pd, pdb;

  nilecho_ctrl dut (.*);

  wire [7:0] observed = {az, azb, ga, gab, gb, gbb, pd, pdb};
  wire [3:0] pins = {en, tx, gain};

  int steps = 0;
  int failures = 0;
  string sdf;

  // MODE TABLE
  // Rows give az azb ga gab gb gbb pd pdb for the pins en tx gain1 gain0.
  function automatic logic [7:0] expected(logic [3:0] state);
    casez (state)
      4'b0???: return 8'b10_10_10_10;  // power-down, every group in
      4'b1100: return 8'b10_10_10_01;  // transmit, -12 dB
      4'b1101: return 8'b10_10_01_01;  // transmit, 6 dB
      4'b111?: return 8'b10_01_01_01;  // transmit, 24 dB
      4'b1000: return 8'b01_10_10_01;  // receive, -12 dB
      4'b1001: return 8'b01_10_01_01;  // receive, 6 dB
      4'b101?: return 8'b01_01_01_01;  // receive, 24 dB
      default: return 8'bx;
    endcase
  endfunction

  function automatic string output_name(int bit_index);
    case (bit_index)
      7: return "az";
      6: return "azb";
      5: return "ga";
      4: return "gab";
      3: return "gb";
      2: return "gbb";
      1: return "pd";
      default: return "pdb";
    endcase
  endfunction

  task automatic fail(string what);
    failures++;
    if (failures <= REPORTED) $display("FAIL at %0d ns, pins %b: %s", $time, pins, what);
  endtask

  // ONE STEP
  // Outputs are sampled half-way between whole nanoseconds, where no whole-nanosecond cell
  // delay can end, so a zero-width delta-cycle pulse is never counted as a glitch.
  task automatic apply(logic [3:0] next);
    logic [3:0] last, changed;
    logic [7:0] old_row, new_row, previous, sample;
    int edges [8];
    bit one_pin, tx_falls, running, moved_after_release;
    int releases;

    last = pins;
    old_row = expected(last);
    new_row = expected(next);
    previous = observed;
    changed = last ^ next;
    one_pin = $onehot(changed);
    tx_falls = last[3] && next[3] && last[2] && !next[2];
    running = 1;
    releases = 0;
    moved_after_release = 0;
    foreach (edges[i]) edges[i] = 0;

    {en, tx, gain} = next;
    steps++;

    #0.5;
    repeat (SETTLE) begin
      sample = observed;
      for (int i = 0; i < 8; i++) if (sample[i] !== previous[i]) edges[i]++;

      // The aux runs while either half of the hold gate can conduct.
      if (tx_falls) begin
        if (!running && (sample[7] !== previous[7] || sample[6] !== previous[6])) moved_after_release = 1;
        if (running && sample[7] === 1'b0 && sample[6] === 1'b1) begin
          running = 0;
          releases++;
        end else if (!running && !(sample[7] === 1'b0 && sample[6] === 1'b1)) begin
          running = 1;
        end
      end

      previous = sample;
      #1;
    end
    #0.5;

    // VALUES AND GLITCHES
    // Several pins changing at once can glitch an output through a function hazard,
    // so glitches are counted only where one pin changes.
    for (int i = 7; i >= 0; i--) begin
      if (sample[i] !== new_row[i])
        fail($sformatf("%s is %b, expected %b", output_name(i), sample[i], new_row[i]));
      else if (one_pin && edges[i] > (old_row[i] != new_row[i]))
        fail($sformatf("%s moved %0d times", output_name(i), edges[i]));
    end

    // RELEASE ORDER AT TX FALLING
    if (tx_falls && (releases != 1 || running || moved_after_release))
      fail($sformatf("aux released %0d times, az or azb moved after release: %b", releases, moved_after_release));
  endtask

  // SEQUENCES
  initial begin
    if ($value$plusargs("sdf=%s", sdf)) begin
      $sdf_annotate(sdf, dut);
      $display("delays from %s", sdf);
    end

    // Power-up in power-down at 24 dB
    {en, tx, gain} = 4'b0010;
    #SETTLE;
    steps++;
    if (observed !== expected(pins)) fail($sformatf("outputs %b, expected %b", observed, expected(pins)));

    // Duty cycle: receive, transmit bursts, gain steps while tx is high, power-down
    apply(4'b1010);
    apply(4'b1110);
    apply(4'b1010);
    apply(4'b1110);
    apply(4'b1111);
    apply(4'b1101);
    apply(4'b1001);
    apply(4'b1101);
    apply(4'b1100);
    apply(4'b1000);
    apply(4'b1100);
    apply(4'b1110);
    apply(4'b1010);
    apply(4'b0010);
    apply(4'b0000);
    apply(4'b1000);
    apply(4'b0000);

    // Every transition between two pin states
    for (int from = 0; from < 16; from++)
      for (int to = 0; to < 16; to++)
        if (from != to) begin
          if (pins != from) apply(from[3:0]);
          apply(to[3:0]);
        end

    $display("nilecho_ctrl_tb steps = %0d failures = %0d", steps, failures);
    $finish;
  end

endmodule
