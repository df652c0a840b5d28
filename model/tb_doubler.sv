`timescale 1ns/1ps

// one doubler with node 1 held by a plain capacitor of the testbench
module doubler_bench #(
  parameter real c_node1 = 5.6466e-9,
  parameter real c_min = 10e-12,
  parameter real c_max = 100e-12,
  parameter real v_diode = 0.6,
  parameter real v_seed = 3.0
) ();

  bennet_doubler #(.c_min(c_min), .c_max(c_max), .v_diode(v_diode), .v_seed(v_seed), .c_node1(c_node1))
    doubler ();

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
    charge2 = doubler.ca * (doubler.node2 - doubler.node1) + doubler.cb * (doubler.node2 - doubler.node3);
    charge3 = doubler.cb * (doubler.node3 - doubler.node2);
  endtask

  task automatic turn;
    real dq, charge1, charge2, charge3, after1, after2, after3, d1, d2, d3, error;

    // bring the doubler's node 1 to this one before counting its islands
    doubler.q1 = c_node1 * node1 - doubler.q2 - doubler.q3;
    doubler.publish;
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

  real expected, ratio, ideal_ratio, peak;
  int first, second;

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

    $display("tb_doubler: %0d passed, %0d failed", passed, failed);
    if (failed > 0)
      $fatal(1, "tb_doubler: %0d failed", failed);
    $finish(0);
  end

endmodule
