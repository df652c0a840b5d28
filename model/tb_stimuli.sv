`timescale 1ns/1ps

// the powerup_high and open_switch benches' stimuli through the controller and board models
module tb_stimuli;

  real vdd = 0.0;
  real vref = 0.0;
  real i_charge = 0.0;
  logic gate;
  logic clear;
  real ivdd;
  real node1;
  real sense;
  real q_battery;
  logic switch_gate = 0;

  // the benches' charger: 113 uA into C12 and the divider is 20 V/ms
  localparam real c_node1 = 5.6467e-9;
  localparam real i_charger = 113e-6;
  localparam real t_pause = 2e-3;
  localparam real t_end = 20e-3;

  blotrig dut (.vdd(vdd), .vref(vref), .sense(sense), .gate(gate), .clear(clear), .ivdd(ivdd));
  blotrig_board board (.gate(switch_gate), .clear(clear), .vbat(vdd), .i_charge(i_charge), .node1(node1),
                       .sense(sense), .q_battery(q_battery));

  string stimulus;
  real supply;
  real rises [$];
  real paused_until = -1.0;
  real v_stop = 1e4;
  bit stopped = 0;
  bit charging = 0;

  function automatic real now;
    return $realtime / 1s;
  endfunction

  // the switch reaches node 1 only in the powerup_high case
  always @(gate)
    if (stimulus == "powerup_high") switch_gate = gate;

  always @(posedge gate)
    rises.push_back(now());

  // charger, paused while the gate is high and for t_pause after, stopped for good above v_stop
  always @(negedge gate)
    paused_until = now() + t_pause;

  task automatic charger;
    if (node1 >= v_stop) stopped = 1;
    i_charge = charging && !stopped && !gate && now() >= paused_until ? i_charger : 0.0;
  endtask

  always @(node1 or gate) charger;

  initial begin
    forever begin
      #(1us);
      charger;
    end
  end

  // supply and reference ramps in 1 us steps
  task automatic ramp_supply(input real start, input real length, input bit with_reference);
    int steps;

    steps = $rtoi(length / 1e-6);
    #((start - now()) * 1s);
    for (int step = 1; step <= steps; step++) begin
      #(1us);
      vdd = supply * step / steps;
      if (with_reference) vref = 1.2 * step / steps;
    end
  endtask

  initial begin
    if (!$value$plusargs("vdd=%f", supply))
      $fatal(1, "tb_stimuli: no supply given, run with +vdd=VOLTS");
    if (!$value$plusargs("stimulus=%s", stimulus))
      $fatal(1, "tb_stimuli: no stimulus given, run with +stimulus=powerup_high or +stimulus=open_switch");

    if (stimulus == "powerup_high") begin
      // node 1 at 155 V with the chip unpowered, then the supply and reference ramp over 100 us at 8 ms
      board.add_charge(155.0 * c_node1);
      ramp_supply(8e-3, 100e-6, 1);
    end else if (stimulus == "open_switch") begin
      // supply first, then node 1 charged from 0.5 ms to 153 V through every pulse's pause
      vref = 1.2;
      v_stop = 153.0;
      ramp_supply(0.0, 100e-6, 0);
      #((0.5e-3 - now()) * 1s);
      charging = 1;
    end else
      $fatal(1, "tb_stimuli: unknown stimulus %s", stimulus);

    #((t_end - now()) * 1s);
    $display("pulses = %0d", rises.size());
    if (rises.size() >= 2)
      $display("gap_ms = %.6g", (rises[1] - rises[0]) * 1e3);
    $display("node1_end_v = %.6g", node1);
    $finish;
  end

endmodule
