`timescale 1ns/1ps

// one board driven by the testbench in place of the controller
module board_bench #(
  parameter real v_battery = 3.6,
  parameter real i_sense_leak = 0.0
) ();

  logic gate = 0;
  logic clear = 0;
  real vbat = v_battery;
  real i_charge = 0.0;
  real node1, sense, q_battery;

  blotrig_board #(.i_sense_leak(i_sense_leak)) board (
    .gate(gate), .clear(clear), .vbat(vbat), .i_charge(i_charge),
    .node1(node1), .sense(sense), .q_battery(q_battery)
  );

  int reverse_at_start = 0;

  // steps of the last shot that ended in reverse inductor current
  function automatic int reversals();
    return board.reverse_steps - reverse_at_start;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // node 1 raised to level at once, as a doubler turn does
  task automatic charge_to(input real level);
    board.add_charge(board.node_charge(level) - board.q_node);
  endtask

  // gate high for width, then wait for the inductor to empty
  task automatic shot(input real width);
    reverse_at_start = board.reverse_steps;
    gate = 1;
    #(width * 1s);
    gate = 0;
    wait (board.i_inductor == 0.0);
    #(1us);
  endtask

  // ledger errors over the scale of what went in
  function automatic real energy_error();
    return magnitude(board.energy_unaccounted()) / (board.e_source + board.e_added);
  endfunction

  function automatic real charge_error();
    return magnitude(board.charge_unaccounted()) / (board.q_source + board.q_added);
  endfunction

endmodule

module tb_board;

  // Node 1 below twice vbat plus the series drop rings back above its floor, so the inductor current
  // falls through zero while the switch is still on.
  board_bench #(.v_battery(3.0)) low_5v0 ();
  board_bench #(.v_battery(3.0)) low_5v5 ();
  board_bench #(.v_battery(3.0)) low_6v0 ();
  board_bench #(.v_battery(3.0)) low_6v5 ();

  board_bench full ();
  board_bench #(.i_sense_leak(1e-9)) leaky ();

  `include "checks.svh"

  // the ledgers close to these shares of what went in
  localparam real charge_tolerance = 1e-10;
  localparam real energy_tolerance = 1e-5;

  real mirror, share, s_start, v_start, held, decay, rate;

  task automatic check_low(input real level, input int reversals, input real node1, input real charge_error,
                           input real energy_error);
    // without losses node 1 would end at its mirror image about vbat plus the series drop
    mirror = 2.0 * (3.0 + 0.8) - level;
    check($sformatf("a shot from %.1f V ends in reverse inductor current", level), reversals == 1,
          $sformatf("%0d steps ended in reverse current", reversals));
    check($sformatf("a shot from %.1f V leaves node 1 near %.1f V", level, mirror),
          node1 > mirror && node1 < mirror + 0.1 * (level - mirror),
          $sformatf("node 1 at %.4f V", node1));
    check($sformatf("node 1's charge ledger closes after the shot from %.1f V", level),
          charge_error <= charge_tolerance, $sformatf("%g of the charge in unaccounted", charge_error));
    check($sformatf("the energy ledger closes after the shot from %.1f V", level),
          energy_error <= energy_tolerance, $sformatf("%g of the energy in unaccounted", energy_error));
    $display("tb_board: shot from %.1f V: node 1 ends at %.4f V, %.3g of the charge and %.3g of the energy unaccounted",
             level, node1, charge_error, energy_error);
  endtask

  initial begin
    // reverse inductor current
    low_5v0.charge_to(5.0);
    low_5v0.shot(30e-6);
    check_low(5.0, low_5v0.reversals(), low_5v0.node1, low_5v0.charge_error(), low_5v0.energy_error());
    low_5v5.charge_to(5.5);
    low_5v5.shot(30e-6);
    check_low(5.5, low_5v5.reversals(), low_5v5.node1, low_5v5.charge_error(), low_5v5.energy_error());
    low_6v0.charge_to(6.0);
    low_6v0.shot(30e-6);
    check_low(6.0, low_6v0.reversals(), low_6v0.node1, low_6v0.charge_error(), low_6v0.energy_error());
    low_6v5.charge_to(6.5);
    low_6v5.shot(30e-6);
    check_low(6.5, low_6v5.reversals(), low_6v5.node1, low_6v5.charge_error(), low_6v5.energy_error());

    // a shot at the trip level, with sense grounded from the end of the pulse
    full.charge_to(150.0);
    full.gate = 1;
    #(12us);
    full.clear = 1;
    full.gate = 0;
    wait (full.board.i_inductor == 0.0);
    #(1us);
    full.clear = 0;
    share = full.board.e_battery / full.board.e_added;
    check("a shot from 150 V empties node 1 without reverse current", full.node1 < 0.01 && full.reversals() == 0,
          $sformatf("node 1 at %g V, %0d reverse steps", full.node1, full.reversals()));
    check("the battery takes 60 to 65% of node 1's energy", share > 0.60 && share < 0.65,
          $sformatf("%.2f%%", 100.0 * share));
    check("node 1's charge ledger closes after a shot from 150 V", full.charge_error() <= charge_tolerance,
          $sformatf("%g of the charge in unaccounted", full.charge_error()));
    check("the energy ledger closes after a shot from 150 V", full.energy_error() <= energy_tolerance,
          $sformatf("%g of the energy in unaccounted", full.energy_error()));
    $display("tb_board: shot from 150 V: %.3g of the charge and %.3g of the energy unaccounted", full.charge_error(),
             full.energy_error());
    $display("tb_board: shot from 150 V: %g J in, %g J to the battery, %g J in the winding, %g J in the diodes,",
             full.board.e_added, full.board.e_battery, full.board.e_winding, full.board.e_diodes);
    $display("tb_board: %g J in the switch, %g J in the drive, %g J in the reset, %g J left, %g J unaccounted",
             full.board.e_switch, full.board.e_drive, full.board.e_reset, full.board.stored_energy(),
             full.board.energy_unaccounted());

    // sense leakage, with node 1 charged from the bench source and then held
    leaky.i_charge = 100e-6;
    #(500us);
    leaky.i_charge = 0.0;
    #(1ns);
    s_start = leaky.sense;
    v_start = leaky.node1;
    held = leaky.board.t_held;
    rate = 1e-9 / 1.19 * (5.6e-9 + 47e-12) / (5.6e-9 * 47e-12 + 5.6e-9 * 5.828e-9 + 47e-12 * 5.828e-9);
    #(1s);
    leaky.board.add_charge(0.0);
    decay = $exp(-rate * (leaky.board.t_held - held));
    check("the sense leakage drains the tap with the divider's time constant", near(leaky.sense, s_start * decay, 1e-9),
          $sformatf("sense from %g to %g V, expected %g V", s_start, leaky.sense, s_start * decay));
    check("node 1 follows the tap down through C11", leaky.node1 < v_start
          && near(v_start - leaky.node1, (s_start - leaky.sense) * 47e-12 / (5.6e-9 + 47e-12), 1e-6),
          $sformatf("node 1 from %g to %g V, sense down %g V", v_start, leaky.node1, s_start - leaky.sense));
    leaky.clear = 1;
    #(10us);
    leaky.clear = 0;
    leaky.i_charge = 100e-6;
    #(300us);
    leaky.i_charge = 0.0;
    #(10ms);
    leaky.board.add_charge(0.0);
    check("the energy ledger closes with the leakage and the reset", leaky.energy_error() <= 1e-9
          && leaky.board.e_leak > 0.0 && leaky.board.e_reset > 0.0,
          $sformatf("%g of the energy in unaccounted, %g J in the leakage, %g J in the reset", leaky.energy_error(),
                    leaky.board.e_leak, leaky.board.e_reset));

    $display("tb_board: %0d passed, %0d failed", passed, failed);
    if (failed > 0)
      $fatal(1, "tb_board: %0d failed", failed);
    $finish(0);
  end

endmodule
