// Count of unknown control outputs while en is low and the other pins are undefined.
`timescale 1ns / 100ps

module nilecho_ctrl_reset_tb;

  localparam int SETTLE = 20;  // ns after each pin change, many annotated cell delays

  logic       en;
  logic       tx;
  logic [1:0] gain;
  wire        az, azb, ga, gab, gb, gbb, pd, pdb;

  nilecho_ctrl dut (.*);

  wire [7:0] observed = {az, azb, ga, gab, gb, gbb, pd, pdb};

  int steps = 0;
  int x_outputs = 0;
  string sdf;

  function automatic logic level(int code);
    case (code)
      0: return 1'b0;
      1: return 1'b1;
      2: return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  // ONE STEP
  // Every output that is unknown at any sample of the window counts once.
  task automatic apply(logic next_en, logic next_tx, logic [1:0] next_gain);
    logic [7:0] unknown;

    unknown = '0;
    {en, tx, gain} = {next_en, next_tx, next_gain};
    steps++;

    #0.5;
    repeat (SETTLE) begin
      for (int i = 0; i < 8; i++) if ($isunknown(observed[i])) unknown[i] = 1'b1;
      #1;
    end
    #0.5;

    if (unknown != 0) $display("UNKNOWN at %0d ns, pins %b%b%b: outputs %b", $time, en, tx, gain, observed);
    x_outputs += $countones(unknown);
  endtask

  // SEQUENCES
  initial begin
    if ($value$plusargs("sdf=%s", sdf)) begin
      $sdf_annotate(sdf, dut);
      $display("delays from %s", sdf);
    end

    // Power-up with en low and the other pins unknown. The gate outputs start unknown
    // until the first cell delay ends, so counting starts one window later.
    {en, tx, gain} = {1'b0, 1'bx, 2'bxx};
    #SETTLE;
    apply(1'b0, 1'bx, 2'bxx);

    // Every mix of 0, 1, x and z on tx and gain while en is low
    for (int t = 0; t < 4; t++)
      for (int g1 = 0; g1 < 4; g1++)
        for (int g0 = 0; g0 < 4; g0++)
          apply(1'b0, level(t), {level(g1), level(g0)});

    // The pins become defined, then en rises, tx toggles and en falls again
    for (int state = 0; state < 8; state++) begin
      apply(1'b0, 1'bx, 2'bxx);
      apply(1'b0, state[2], state[1:0]);
      apply(1'b1, state[2], state[1:0]);
      apply(1'b1, ~state[2], state[1:0]);
      apply(1'b0, ~state[2], state[1:0]);
    end

    $display("nilecho_ctrl_reset_tb steps = %0d x_outputs = %0d", steps, x_outputs);
    $finish;
  end

endmodule
