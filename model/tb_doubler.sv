`timescale 1ns/1ps

// one doubler with node 1 held by a plain capacitor of the testbench
module doubler_bench #(
  parameter real c_node1 = 5.6466e-9,
  parameter real c_min = 10e-12,
  parameter real c_max = 100e-12,
  parameter real v_diode = 0.6,
  parameter real v_seed = 3.0,
  parameter real c_node2 = 0.0,
  parameter real c_node3 = 0.0,
  parameter real r_leak = 1.0 / 0.0,
  parameter int swap_steps = 1
) ();

  bennet_doubler #(.c_min(c_min), .c_max(c_max), .v_diode(v_diode), .v_seed(v_seed), .c_node1(c_node1),
                   .c_node2(c_node2), .c_node3(c_node3), .r_leak(r_leak), .swap_steps(swap_steps)) doubler ();

  real node1 = 0.0;
  real doubling = 0.0;      // node 1 after the last turn into phase 2
  real handover = 0.0;      // worst gap between node 1 here and the doubler's own, V
  real conservation = 0.0;  // worst island charge error of a turn, C
  real reverse = 0.0;       // worst forward voltage beyond the drop after a turn, V

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  task automatic islands(output real charge1, charge2, charge3);
    charge1 = c_node1 * doubler.node1 + doubler.ca * (doubler.node1 - doubler.node2);
    charge2 = doubler.ca * (doubler.node2 - doubler.node1) + doubler.cb * (doubler.node2 - doubler.node3)
              + c_node2 * doubler.node2;
    charge3 = doubler.cb * (doubler.node3 - doubler.node2) + c_node3 * doubler.node3;
  endtask

  // work of the variable capacitors that the energy account does not place, J
  function automatic real unaccounted();
    return magnitude(doubler.unaccounted());
  endfunction

  task automatic turn;
    real dq, charge1, charge2, charge3, after1, after2, after3, d1, d2, d3, error;

    // bring the doubler's node 1 to this one, let it leak for the half cycle, then count its islands
    doubler.place(node1);
    doubler.leak(doubler.half_period);
    node1 = doubler.node1;
    islands(charge1, charge2, charge3);
    d1 = doubler.through_d1;
    d2 = doubler.through_d2;
    d3 = doubler.through_d3;

    doubler.turn(node1, dq);
    node1 += dq / c_node1;
    if (doubler.phase == 2)
      doubling = node1;

    // island charges change only through the diodes
    islands(after1, after2, after3);
    d1 = doubler.through_d1 - d1;
    d2 = doubler.through_d2 - d2;
    d3 = doubler.through_d3 - d3;
    error = magnitude(after1 - charge1 - d1) + magnitude(after2 - charge2 + d2) + magnitude(after3 - charge3 - d3 + d1);
    if (error > conservation)
      conservation = error;

    if (magnitude(node1 - doubler.node1) > handover)
      handover = magnitude(node1 - doubler.node1);
    if (doubler.node3 - doubler.node1 - v_diode > reverse)
      reverse = doubler.node3 - doubler.node1 - v_diode;
    if (doubler.node2 - v_diode > reverse)
      reverse = doubler.node2 - v_diode;
    if (-doubler.node3 - v_diode > reverse)
      reverse = -doubler.node3 - v_diode;
  endtask

  // node 1 discharged from outside in equal steps, the doubler following each
  task automatic discharge(input int steps);
    real dq, share;

    share = node1 / steps;
    repeat (steps) begin
      node1 -= share;
      doubler.follow(node1, dq);
      node1 += dq / c_node1;
    end
  endtask

  task automatic cycles(input int count);
    repeat (count) begin
      turn;
      turn;
    end
  endtask

  // cycles until node 1 passes level, or -1 if it never does within limit
  task automatic climb(input real level, input int limit, output int count);
    count = 0;
    while (node1 < level) begin
      if (count >= limit) begin
        count = -1;
        return;
      end
      cycles(1);
      count++;
    end
  endtask

  // node 1 after the last turn into phase 2 over the one before it
  task automatic gain(output real ratio);
    real earlier;

    cycles(1);
    earlier = doubling;
    cycles(1);
    ratio = doubling / earlier;
  endtask

endmodule

module tb_doubler;

  localparam real c_small = 47e-12;
  localparam real c_board = 5.6e-9 + 47e-12 * 5.828e-9 / (47e-12 + 5.828e-9);

  doubler_bench #(.c_node1(c_small), .v_diode(0.0)) dissertation ();
  doubler_bench #(.c_node1(c_board), .v_diode(0.0)) ideal ();
  doubler_bench #(.c_node1(c_small), .c_min(10e-12), .c_max(16e-12), .v_diode(0.0)) under ();
  doubler_bench #(.c_node1(c_small), .c_min(10e-12), .c_max(17e-12), .v_diode(0.0)) over ();
  doubler_bench #(.c_node1(c_board)) diodes ();
  doubler_bench #(.c_node1(c_board), .v_seed(0.0)) unseeded ();
  doubler_bench #(.c_node1(c_board)) emptied ();
  doubler_bench #(.c_node1(c_board)) at_once ();
  doubler_bench #(.c_node1(c_board)) stepwise ();
  doubler_bench #(.c_node1(c_board), .c_node2(10e-12), .c_node3(10e-12)) loaded ();
  doubler_bench #(.c_node1(c_board), .c_node2(10e-12), .c_node3(22e-12)) uneven ();
  doubler_bench #(.c_node1(c_board), .c_node2(10e-12), .c_node3(10e-12), .r_leak(1e11)) leaky ();
  doubler_bench #(.c_node1(c_board), .c_node2(10e-12), .c_node3(22e-12)) sudden ();
  doubler_bench #(.c_node1(c_board), .c_node2(10e-12), .c_node3(22e-12), .swap_steps(100)) gradual ();

  `include "checks.svh"

  function automatic bit same(input real value, input real other);
    return value - other <= 1e-9 * (1.0 + (other < 0.0 ? -other : other))
           && other - value <= 1e-9 * (1.0 + (other < 0.0 ? -other : other));
  endfunction

  // gain per cycle, equation 4 of the dissertation, phase 1 with ca1 and cb1, phase 2 with ca2 and cb2
  function automatic real equation4(input real c1, ca1, cb1, ca2, cb2);
    return (c1 * c1 * (ca1 + cb1) + c1 * (ca1 * ca2 + cb1 * (2.0 * ca2 + cb2)) + ca1 * cb1 * (ca2 + cb2))
           / ((c1 + ca2 + cb2) * (c1 * (ca1 + cb1) + ca1 * cb1));
  endfunction

  // the account closes to 1e-9 of the work done
  task automatic check_account(input string name, input real work, input real error);
    check($sformatf("energy account of the %s doubler closes", name), work > 0.0 && error <= 1e-9 * work,
          $sformatf("%g J of %g J of work unaccounted", error, work));
  endtask

  real expected, ratio, ideal_ratio, peak;
  int first, second, loaded_count, uneven_count, leaky_count;

  initial begin
    // ideal diodes against equation 4
    expected = equation4(c_small, 10e-12, 100e-12, 100e-12, 10e-12);
    dissertation.cycles(8);
    dissertation.gain(ratio);
    check("gain with 47 pF on node 1 and ideal diodes is equation 4's", near(ratio, expected, 1e-9),
          $sformatf("%.9f per cycle, equation 4 gives %.9f", ratio, expected));
    check("gain with 47 pF on node 1 is the dissertation's 1.43", ratio > 1.425 && ratio < 1.435,
          $sformatf("%.4f per cycle", ratio));

    expected = equation4(c_board, 10e-12, 100e-12, 100e-12, 10e-12);
    ideal.cycles(200);
    ideal.gain(ideal_ratio);
    check("gain with the board on node 1 and ideal diodes is equation 4's",
          near(ideal_ratio - 1.0, expected - 1.0, 1e-6),
          $sformatf("%.9f per cycle, equation 4 gives %.9f", ideal_ratio, expected));

    // golden ratio
    // Under it the switched model decays, but a diode cannot pull charge back, so node 1 settles instead.
    expected = equation4(c_small, 10e-12, 16e-12, 16e-12, 10e-12);
    under.cycles(400);
    under.gain(ratio);
    check("capacitance ratio 1.6 stops growing", expected < 1.0 && near(ratio, 1.0, 1e-9) && under.node1 < 3.0,
          $sformatf("%.9f per cycle with node 1 at %g V, equation 4 gives %.9f", ratio, under.node1, expected));
    expected = equation4(c_small, 10e-12, 17e-12, 17e-12, 10e-12);
    over.cycles(400);
    over.gain(ratio);
    check("capacitance ratio 1.7 grows as equation 4 gives", expected > 1.0 && near(ratio - 1.0, expected - 1.0, 1e-6),
          $sformatf("%.9f per cycle, equation 4 gives %.9f", ratio, expected));

    // 0.6 V diodes
    diodes.cycles(200);
    diodes.gain(ratio);
    check("diode drops slow the growth", ratio > 1.0 && ratio < ideal_ratio,
          $sformatf("%.6f per cycle with 0.6 V drops, %.6f with none", ratio, ideal_ratio));
    check("charge is conserved on every island over 202 cycles", diodes.conservation < 1e-18,
          $sformatf("worst island error %g C", diodes.conservation));
    check("no diode is left beyond its drop", diodes.reverse < 1e-6,
          $sformatf("worst %g V beyond 0.6 V", diodes.reverse));
    check("conducting diodes sit at their drop in phase 1",
          diodes.doubler.phase == 1 && near(-diodes.doubler.node3, 0.6, 1e-9),
          $sformatf("phase %0d, node 3 at %g V", diodes.doubler.phase, diodes.doubler.node3));
    diodes.turn;
    check("conducting diodes sit at their drop in phase 2",
          diodes.doubler.phase == 2 && near(diodes.doubler.node2, 0.6, 1e-9)
          && near(diodes.doubler.node3 - diodes.doubler.node1, 0.6, 1e-9),
          $sformatf("phase %0d, node 2 at %g V, node 3 %g V above node 1", diodes.doubler.phase,
                    diodes.doubler.node2, diodes.doubler.node3 - diodes.doubler.node1));
    check("the charge handed to node 1 gives the doubler's own node-1 voltage", diodes.handover < 1e-9,
          $sformatf("worst gap %g V", diodes.handover));

    unseeded.cycles(100);
    check("without a seed node 1 stays at 0 V", unseeded.node1 == 0.0, $sformatf("node 1 at %g V", unseeded.node1));

    // emptied at 150 V, the charge left on Ca and Cb starts the next climb
    emptied.climb(150.0, 2000, first);
    peak = emptied.node1;
    emptied.node1 = 0.0;
    emptied.cycles(1);
    check("node 1 rises again in the cycle after it is emptied", emptied.node1 > 0.6,
          $sformatf("node 1 at %g V", emptied.node1));
    emptied.climb(150.0, 2000, second);
    check("node 1 climbs back to 150 V faster than from the seed", first > 0 && second > 0 && second < first,
          $sformatf("%0d cycles from the seed to %.2f V, %0d after emptying", first, peak, second));

    // Emptied in phase 1, D3 conducts while node 1 falls. A turn must settle that before the capacitors
    // swap, as a slow discharge does.
    at_once.cycles(300);
    stepwise.cycles(300);
    peak = at_once.node1;
    at_once.node1 = 0.0;
    at_once.turn;
    stepwise.discharge(100);
    stepwise.turn;
    check("a turn after node 1 is emptied at once matches one after a discharge in 100 steps",
          at_once.doubler.phase == 2 && same(at_once.node1, stepwise.node1)
          && same(at_once.doubler.node2, stepwise.doubler.node2) && same(at_once.doubler.node3, stepwise.doubler.node3),
          $sformatf("from %.2f V: node 1 %g and %g V, node 2 %g and %g V, node 3 %g and %g V", peak, at_once.node1,
                    stepwise.node1, at_once.doubler.node2, stepwise.doubler.node2, at_once.doubler.node3,
                    stepwise.doubler.node3));

    // parasitic capacitance and leakage
    loaded.climb(150.0, 2000, loaded_count);
    uneven.climb(150.0, 2000, uneven_count);
    leaky.climb(150.0, 2000, leaky_count);
    check("10 pF from nodes 2 and 3 to ground slows the climb to 150 V",
          first > 0 && loaded_count > first && uneven_count > loaded_count,
          $sformatf("%0d cycles without, %0d with 10 pF on both, %0d with 22 pF on node 3", first, loaded_count,
                    uneven_count));
    check("100 GOhm from node 1 to ground slows it further", leaky_count > loaded_count,
          $sformatf("%0d cycles with 10 pF on both nodes, %0d with the leakage as well", loaded_count, leaky_count));
    check("charge is conserved on every island with parasitic capacitance", loaded.conservation < 1e-18
          && uneven.conservation < 1e-18 && leaky.conservation < 1e-18,
          $sformatf("worst island errors %g, %g and %g C", loaded.conservation, uneven.conservation,
                    leaky.conservation));
    check("no diode is left beyond its drop with parasitic capacitance",
          loaded.reverse < 1e-6 && uneven.reverse < 1e-6 && leaky.reverse < 1e-6,
          $sformatf("worst %g, %g and %g V beyond 0.6 V", loaded.reverse, uneven.reverse, leaky.reverse));
    $display("tb_doubler: cycles to 150 V: %0d ideal, %0d with 10 pF on nodes 2 and 3, %0d with 22 pF on node 3,",
             first, loaded_count, uneven_count);
    $display("tb_doubler: %0d with 10 pF on both and 100 GOhm at node 1", leaky_count);

    // energy accounts
    check_account("47 pF", dissertation.doubler.work, dissertation.unaccounted());
    check_account("ideal", ideal.doubler.work, ideal.unaccounted());
    check_account("0.6 V diode", diodes.doubler.work, diodes.unaccounted());
    check_account("twice emptied", emptied.doubler.work, emptied.unaccounted());
    check_account("at once emptied", at_once.doubler.work, at_once.unaccounted());
    check_account("loaded", loaded.doubler.work, loaded.unaccounted());
    check_account("uneven", uneven.doubler.work, uneven.unaccounted());
    check_account("leaky", leaky.doubler.work, leaky.unaccounted());
    check("the leakage takes energy and the ideal doubler's diodes take some too",
          leaky.doubler.e_leak > 0.0 && ideal.doubler.e_diodes > 0.0 && loaded.doubler.e_leak == 0.0,
          $sformatf("%g J into the leakage, %g J into ideal diodes", leaky.doubler.e_leak, ideal.doubler.e_diodes));

    // a swap in 100 steps reaches the sudden swap's state, with the diodes' loss down to their drop
    sudden.cycles(60);
    gradual.cycles(60);
    check_account("gradually swapped", gradual.doubler.work, gradual.unaccounted());
    check("a swap in 100 steps ends where a sudden one does", same(gradual.doubler.node1, sudden.doubler.node1)
          && same(gradual.doubler.node2, sudden.doubler.node2) && same(gradual.doubler.node3, sudden.doubler.node3),
          $sformatf("node 1 %g and %g V, node 2 %g and %g V, node 3 %g and %g V", gradual.doubler.node1,
                    sudden.doubler.node1, gradual.doubler.node2, sudden.doubler.node2, gradual.doubler.node3,
                    sudden.doubler.node3));
    check("a swap in 100 steps loses little more than the diodes' drop",
          gradual.doubler.e_diodes < 1.1 * gradual.doubler.e_drop && near(gradual.doubler.e_drop, sudden.doubler.e_drop, 1e-6)
          && near(gradual.doubler.work, sudden.doubler.work - sudden.doubler.e_diodes + sudden.doubler.e_drop, 0.05),
          $sformatf("work %g J, diodes %g J with %g J at their drop; sudden work %g J, diodes %g J", gradual.doubler.work,
                    gradual.doubler.e_diodes, gradual.doubler.e_drop, sudden.doubler.work, sudden.doubler.e_diodes));
    $display("tb_doubler: the 0.6 V doubler's work %g J: %g J stored, %g J in the diodes, %g J to node 1",
             diodes.doubler.work, diodes.doubler.own_energy() - diodes.doubler.own_at_start, diodes.doubler.e_diodes,
             diodes.doubler.delivered());

    $display("tb_doubler: %0d passed, %0d failed", passed, failed);
    if (failed > 0)
      $fatal(1, "tb_doubler: %0d failed", failed);
    $finish(0);
  end

endmodule
