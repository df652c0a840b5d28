`timescale 1ns/1ps

// controller and board models through one shot, node 1 ramped at 20 V/ms as on the trip bench
module tb_width;

  real vdd = 0.0;
  real vref = 1.2;
  real i_charge = 0.0;
  logic gate;
  logic clear;
  real ivdd;
  real node1;
  real sense;
  real q_battery;

  // 113 uA into C12 and the divider is 20 V/ms
  localparam real i_ramp = 113e-6;
  localparam real v_start = 140.0;
  localparam real v_empty_node = 5.0;

  blotrig dut (.vdd(vdd), .vref(vref), .sense(sense), .gate(gate), .clear(clear), .ivdd(ivdd));
  blotrig_board board (.gate(gate), .clear(clear), .vbat(vdd), .i_charge(i_charge), .node1(node1),
                       .sense(sense), .q_battery(q_battery));

  real supply;
  real rise_at = -1.0;
  real fall_at = -1.0;
  real empty_at = -1.0;
  real trip_node = 0.0;
  real trip_sense = 0.0;
  real idle_current = 0.0;
  real pulse_current = 0.0;
  int rises = 0;

  function automatic real now;
    return $realtime / 1s;
  endfunction

  always @(posedge gate) begin
    rises++;
    if (rises == 1) begin
      rise_at = now();
      trip_node = node1;
      trip_sense = sense;
      pulse_current = ivdd;
      i_charge = 0.0;
    end
  end

  always @(negedge gate)
    if (rises == 1 && fall_at < 0.0) fall_at = now();

  always @(node1)
    if (rise_at >= 0.0 && empty_at < 0.0 && node1 < v_empty_node) empty_at = now();

  initial begin
    if (!$value$plusargs("vdd=%f", supply))
      $fatal(1, "tb_width: no supply given, run with +vdd=VOLTS");

    // power-up, then node 1 charged to the start of the ramp once the controller is armed
    vdd = supply;
    wait (dut.armed);
    #(100us);
    idle_current = ivdd;
    board.add_charge(v_start * 5.6467e-9);
    i_charge = i_ramp;

    fork
      wait (fall_at >= 0.0 && empty_at >= 0.0);
      #(5ms);
    join_any
    #(100us);

    if (rises != 1 || fall_at < 0.0 || empty_at < 0.0)
      $fatal(1, "tb_width: %0d pulses, fall at %g s, node 1 empty at %g s", rises, fall_at, empty_at);

    $display("width_us = %.6g", (fall_at - rise_at) * 1e6);
    $display("empty_us = %.6g", (empty_at - rise_at) * 1e6);
    $display("trip_v = %.6g", trip_node);
    $display("trip_sense_v = %.6g", trip_sense);
    $display("idle_ua = %.6g", idle_current * 1e6);
    $display("pulse_ua = %.6g", pulse_current * 1e6);
    $finish;
  end

endmodule
