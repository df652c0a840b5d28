`timescale 1ns/1ps

// one half cycle of the doubler from node voltages given on the command line, printed for
// tests/test_doubler.py
module tb_doubler_turn;

  parameter real c_node1 = 47e-12;
  parameter real c_min = 10e-12;
  parameter real c_max = 100e-12;
  parameter real v_diode = 0.6;
  parameter real c_node2 = 0.0;
  parameter real c_node3 = 0.0;
  parameter real r_leak = 1.0 / 0.0;

  bennet_doubler #(.c_min(c_min), .c_max(c_max), .v_diode(v_diode), .c_node1(c_node1), .c_node2(c_node2),
                   .c_node3(c_node3), .r_leak(r_leak)) doubler ();

  task automatic show(input string label);
    $display("%s %0d %.17e %.17e %.17e", label, doubler.phase, doubler.node1, doubler.node2, doubler.node3);
  endtask

  int phase;
  real v1, v2, v3, hold, dq, d1, d2, d3, own, held;

  initial begin
    if (!$value$plusargs("phase=%d", phase) || !$value$plusargs("v1=%f", v1) || !$value$plusargs("v2=%f", v2)
        || !$value$plusargs("v3=%f", v3))
      $fatal(1, "tb_doubler_turn: run with +phase=N +v1=V +v2=V +v3=V");
    if (!$value$plusargs("hold=%f", hold))
      hold = 0.0;

    doubler.load(phase, v1, v2, v3);
    show("loaded");
    own = doubler.own_energy();

    // leakage, then the turn
    doubler.leak(hold);
    show("held");
    held = doubler.node1;
    d1 = doubler.through_d1;
    d2 = doubler.through_d2;
    d3 = doubler.through_d3;
    doubler.turn(held, dq);
    show("turned");

    $display("through %.17e %.17e %.17e", doubler.through_d1 - d1, doubler.through_d2 - d2, doubler.through_d3 - d3);
    $display("energy %.17e %.17e %.17e %.17e %.17e %.17e", doubler.work, doubler.e_diodes, doubler.e_leak,
             doubler.own_energy() - own, doubler.delivered(), doubler.unaccounted());
    $finish(0);
  end

endmodule
