// Switch phases and their complements for the Nilecho LNA, from the enable, transmit and gain pins.
module nilecho_ctrl (
    input  logic       en,
    input  logic       tx,
    input  logic [1:0] gain,
    output logic       az,
    output logic       azb,
    output logic       ga,
    output logic       gab,
    output logic       gb,
    output logic       gbb,
    output logic       pd,
    output logic       pdb
);

  // MODES
  // The aux reads az and azb at the hold gate itself, so it needs no output here.
  assign az = ~en | tx;  // transmit or power-down
  assign pd = ~en;

  // GAIN GROUPS
  // Every group is in during power-down, so no output depends on gain while en is low.
  assign ga = ~gain[1] | ~en;             // -12 dB and 6 dB
  assign gb = (~gain[1] & ~gain[0]) | ~en;  // -12 dB

  // COMPLEMENTS
  assign azb = ~az;
  assign gab = ~ga;
  assign gbb = ~gb;
  assign pdb = ~pd;

endmodule
