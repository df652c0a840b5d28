`timescale 1ns/1ps

module tb_blotrig;

  real vdd = 0.0;
  real vref = 0.0;
  real sense = 0.0;
  logic gate;
  logic clear;
  real ivdd;

  blotrig dut (.vdd(vdd), .vref(vref), .sense(sense), .gate(gate), .clear(clear), .ivdd(ivdd));

  // known answers, the values of tests/cases/model_params.txt
  localparam real v_rise = 3.1e-3;
  localparam real v_hyst = 8.7e-3;
  localparam real t_cmp = 3.7e-6;
  localparam real s_cmp = 160.0;
  localparam real v_empty = 0.062;
  localparam real t_empty_det = 0.27e-6;
  localparam real t_set = 0.45e-6;
  localparam real r_t = 1.5e6;
  localparam real ratio = 0.93;
  localparam real c_t = 2.6e-12;
  localparam real c_ramp = 0.34e-12;
  localparam real t_os = 1.3e-6;
  localparam real t_timeout = 29e-6;
  localparam real t_holdoff = 1.6e-3;
  localparam real t_ready = 0.21e-3;
  localparam real v_good_rise = 2.65;
  localparam real v_good_fall = 2.3;
  localparam real i_idle = 0.42e-6;
  localparam real i_pulse = 3.4e-6;

  localparam real v_reference = 1.2;
  localparam real v_rising = v_reference + v_rise;
  localparam real v_falling = v_rising - v_hyst;
  localparam real v_high = 1.5;
  localparam real v_low = 1.0;
  localparam real v_ground = 0.03;


  // gate and clear records
  int rises = 0;
  int clears = 0;
  real rise_at = -1.0;
  real fall_at = -1.0;
  real clear_rise_at = -1.0;
  real clear_fall_at = -1.0;

  function automatic real now;
    return $realtime / 1s;
  endfunction

  always @(posedge gate) begin
    rises++;
    rise_at = now();
  end

  always @(negedge gate)
    fall_at = now();

  always @(posedge clear) begin
    clears++;
    clear_rise_at = now();
  end

  always @(negedge clear)
    clear_fall_at = now();

  // empty node 1 after the rise
  // The testbench stands in for the board here and grounds sense a set time after the gate's rise,
  // or never when empty_after is negative.
  real empty_after = -1.0;

  always @(posedge gate)
    if (empty_after >= 0.0) begin
      #(empty_after * 1s);
      sense = v_ground;
    end

  // unknown outputs
  bit supplied = 0;
  int samples = 0;
  int unknowns = 0;
  real unknown_at = -1.0;

  task automatic sample_outputs;
    samples++;
    if (supplied ? ($isunknown(gate) || $isunknown(clear) || ivdd != ivdd) : (gate !== 1'b0 || clear !== 1'b0)) begin
      if (unknowns == 0) unknown_at = now();
      unknowns++;
    end
  endtask

  always @(gate or clear or ivdd)
    sample_outputs;

  initial begin
    #1;
    forever begin
      sample_outputs;
      #1000;
    end
  end

  // checks
  `include "checks.svh"

  function automatic real decision_delay(input real slope);
    return t_cmp * $sqrt(s_cmp / (slope < 1e3 ? slope : 1e3));
  endfunction

  // stimulus
  task automatic hold(input real seconds);
    #(seconds * 1s);
  endtask

  task automatic hold_until(input real at);
    if (at < now())
      $fatal(1, "tb_blotrig: schedule ran late, %g s is already past", at);
    #((at - now()) * 1s);
  endtask

  // The ramp moves in 100 ns steps, well within the shortest decision delay, so the model reads it
  // as a ramp. It stops at the gate's rise and leaves sense to the empty case.
  task automatic ramp(input real from, input real to, input real slope, output real crossing);
    real start;

    start = now();
    crossing = start + (v_rising - from) / slope;
    sense = from;
    forever begin
      #100;
      if (gate || sense >= to) break;
      sense = from + slope * (now() - start);
      if (sense > to) sense = to;
    end
  endtask

  task automatic ramp_case(input real slope, input real empty_time);
    real crossing, delay, expected, width, clear_delay;
    int rises_before, clears_before;

    rises_before = rises;
    clears_before = clears;
    empty_after = empty_time;
    ramp(v_rising - 3e-3, v_rising + 3e-3, slope, crossing);
    hold(60e-6);

    delay = rise_at - crossing - t_set;
    expected = decision_delay(slope);
    check($sformatf("ramp of %0g V/s: gate rises t_cmp*sqrt(s_cmp/s) + t_set after the crossing", slope),
          rises == rises_before + 1 && near(delay, expected, 0.01),
          $sformatf("%0d rises, delay %.4f us, expected %.4f us", rises - rises_before, delay * 1e6, expected * 1e6));

    width = fall_at - rise_at;
    expected = empty_time + t_empty_det + ratio * r_t * (c_t + c_ramp) + t_os;
    check($sformatf("width with empty %0g us after the rise", empty_time * 1e6),
          rises == rises_before + 1 && near(width, expected, 1e-3),
          $sformatf("width %.4f us, expected %.4f us", width * 1e6, expected * 1e6));

    clear_delay = clear_rise_at - rise_at;
    expected = empty_time + t_empty_det;
    check($sformatf("clear from empty %0g us after the rise to the pulse's end", empty_time * 1e6),
          clears == clears_before + 1 && near(clear_delay, expected, 1e-3) && clear_fall_at == fall_at,
          $sformatf("clear rose %.4f us after the gate, expected %.4f us, fell %.4f us from the gate's fall",
                    clear_delay * 1e6, expected * 1e6, (clear_fall_at - fall_at) * 1e6));

    empty_after = -1.0;
    hold_until(fall_at + t_holdoff + 50e-6);
  endtask

  real supply_good_at, armed_at, step_at, delay, width, gap, ivdd_pulse, ivdd_after, first_rise, first_fall;
  int rises_before;

  initial begin
    // power-up with sense above threshold
    vref = v_reference;
    sense = v_high;
    hold(10e-6);
    vdd = 0.5;
    hold(5e-6);
    check("supply current is 0 below 1 V", ivdd == 0.0, $sformatf("ivdd %g A at vdd %g V", ivdd, vdd));

    hold_until(20e-6);
    for (int step = 1; step <= 30; step++) begin
      hold(1e-6);
      if (step == 5)
        check("supply current is 0 just below 1 V", ivdd == 0.0, $sformatf("ivdd %g A at vdd %g V", ivdd, vdd));
      if (step == 6)
        check("idle current just above 1 V", near(ivdd, i_idle, 1e-9), $sformatf("ivdd %g A at vdd %g V", ivdd, vdd));
      vdd = 0.55 + 0.1 * step;
      if (vdd >= v_good_rise && !supplied) begin
        supplied = 1;
        supply_good_at = now();
      end
    end
    vdd = 3.6;
    armed_at = supply_good_at + t_ready + t_holdoff;
    hold(10e-6);
    check("idle current", near(ivdd, i_idle, 1e-9), $sformatf("ivdd %g A, expected %g A", ivdd, i_idle));
    check("supply good at v_good_rise", supply_good_at > 0.0 && dut.powered,
          $sformatf("supply good at %.3f us", supply_good_at * 1e6));

    hold_until(armed_at - 5e-6);
    check("power-up with sense above threshold: no pulse before t_ready + t_holdoff", rises == 0,
          $sformatf("%0d rises, first at %.3f us", rises, rise_at * 1e6));
    hold_until(armed_at + t_set + 2e-6);
    ivdd_pulse = ivdd;
    delay = rise_at - armed_at;
    check("power-up with sense above threshold: one pulse, t_set after the hold-off ends",
          rises == 1 && near(delay, t_set, 0.01),
          $sformatf("%0d rises, %.4f us after arming, expected %.4f us", rises, delay * 1e6, t_set * 1e6));

    // time-out, then the pulse repeats while sense stays above threshold, as with an open switch
    hold(t_timeout + 20e-6);
    ivdd_after = ivdd;
    first_rise = rise_at;
    first_fall = fall_at;
    width = fall_at - rise_at;
    check("width is t_timeout when empty never comes", rises == 1 && near(width, t_timeout, 1e-3) && clears == 0,
          $sformatf("width %.4f us, expected %.4f us, %0d clears", width * 1e6, t_timeout * 1e6, clears));
    check("pulse current while the gate is high, idle current after",
          near(ivdd_pulse, i_pulse, 1e-9) && near(ivdd_after, i_idle, 1e-9),
          $sformatf("ivdd %g A in the pulse, %g A after", ivdd_pulse, ivdd_after));

    hold_until(first_fall + t_holdoff + t_set + 2e-6);
    gap = rise_at - first_rise;
    check("sense held above threshold: the next pulse starts a time-out, a hold-off and t_set after the last",
          rises == 2 && near(gap, t_timeout + t_holdoff + t_set, 1e-3),
          $sformatf("%0d rises, gap %.4f us, expected %.4f us", rises, gap * 1e6,
                    (t_timeout + t_holdoff + t_set) * 1e6));

    // falling threshold, read during the hold-off after the second pulse
    hold(t_timeout);
    hold_until(fall_at + 10e-6);
    sense = v_falling + 0.5e-3;
    hold(20e-6);
    check("a dip that stays above vref + v_rise - v_hyst keeps trip high", dut.trip == 1,
          $sformatf("trip %b", dut.trip));
    sense = v_falling - 0.5e-3;
    hold(20e-6);
    check("a dip below vref + v_rise - v_hyst clears trip", dut.trip == 0, $sformatf("trip %b", dut.trip));

    // a trip within the hold-off fires once the hold-off is over
    rises_before = rises;
    hold_until(fall_at + t_holdoff - 10e-6);
    sense = v_high;
    armed_at = fall_at + t_holdoff;
    hold_until(armed_at - 1e-6);
    check("no pulse for a trip within t_holdoff of the pulse's end", rises == rises_before,
          $sformatf("%0d rises", rises - rises_before));
    hold_until(armed_at + t_set + 1e-6);
    delay = rise_at - armed_at;
    check("a trip within t_holdoff fires t_set after the hold-off ends",
          rises == rises_before + 1 && near(delay, t_set, 0.01),
          $sformatf("%0d rises, %.4f us after arming, expected %.4f us", rises - rises_before, delay * 1e6,
                    t_set * 1e6));

    // a step, once armed
    sense = v_low;
    hold(t_timeout);
    hold_until(fall_at + t_holdoff + 50e-6);
    sense = v_high;
    step_at = now();
    hold(t_set + t_cmp + 2e-6);
    delay = rise_at - step_at - t_set;
    check("a step fires, gate rises t_cmp*sqrt(s_cmp/1e3) + t_set after it",
          rises == rises_before + 2 && near(delay, decision_delay(1e3), 0.01),
          $sformatf("%0d rises, delay %.4f us, expected %.4f us", rises - rises_before, delay * 1e6,
                    decision_delay(1e3) * 1e6));

    // delay law and width equation
    hold(t_timeout);
    sense = v_ground;
    hold_until(fall_at + t_holdoff + 50e-6);
    ramp_case(40.0, 6.4e-6);
    ramp_case(160.0, 3.0e-6);
    ramp_case(640.0, 9.5e-6);
    ramp_case(4000.0, 1.2e-6);
    ramp_case(640.0, 26e-6);

    // a small step after a long steady level, as the doubler gives
    sense = v_rising - 1e-3;
    hold(5e-3);
    sense = v_rising + 1e-3;
    step_at = now();
    hold(t_timeout + 20e-6);
    delay = rise_at - step_at - t_set;
    check("a 2 mV step after 5 ms steady is read as a step",
          rises == 10 && near(delay, decision_delay(1e3), 0.01),
          $sformatf("%0d rises, delay %.4f us, expected %.4f us", rises, delay * 1e6, decision_delay(1e3) * 1e6));
    sense = v_ground;

    // supply between the two levels, below them, and back
    hold_until(fall_at + t_holdoff + 50e-6);
    vdd = 0.5 * (v_good_rise + v_good_fall);
    hold(100e-6);
    check("a supply between v_good_fall and v_good_rise keeps the chip armed", dut.armed && dut.ready,
          $sformatf("armed %b, ready %b at %g V", dut.armed, dut.ready, vdd));
    vdd = v_good_fall - 0.05;
    hold(10e-6);
    check("a supply below v_good_fall disarms the chip", !dut.armed && !dut.ready && ivdd == i_idle,
          $sformatf("armed %b, ready %b, ivdd %g A at %g V", dut.armed, dut.ready, ivdd, vdd));
    vdd = 0.5 * (v_good_rise + v_good_fall);
    sense = v_high;
    hold(100e-6);
    check("the supply must pass v_good_rise again before the chip wakes", !dut.ready && rises == 10,
          $sformatf("ready %b, %0d rises at %g V", dut.ready, rises, vdd));
    vdd = 3.6;
    supply_good_at = now();
    armed_at = supply_good_at + t_ready + t_holdoff;
    hold_until(armed_at + t_set + 1e-6);
    delay = rise_at - armed_at;
    check("after a dip, sense above threshold fires once t_ready + t_holdoff + t_set after the supply returns",
          rises == 11 && near(delay, t_set, 0.01),
          $sformatf("%0d rises, %.4f us after arming, expected %.4f us", rises, delay * 1e6, t_set * 1e6));

    // a dip during a pulse ends it
    hold(2e-6);
    vdd = v_good_fall - 0.05;
    hold(1e-6);
    check("a supply below v_good_fall ends a pulse at once", gate === 1'b0 && fall_at > rise_at
          && now() - fall_at < 1.1e-6, $sformatf("gate %b, fell %.3f us ago", gate, (now() - fall_at) * 1e6));

    check("pulses of the run", rises == 11 && clears == 5,
          $sformatf("%0d rises and %0d clears, expected 11 and 5", rises, clears));

    // supply off
    vdd = 0.5;
    hold(10e-6);
    check("supply current is 0 and the outputs low below 1 V", ivdd == 0.0 && gate === 1'b0 && clear === 1'b0,
          $sformatf("ivdd %g A, gate %b, clear %b", ivdd, gate, clear));

    check("reset: no X or Z on an output after vdd rose, gate and clear low before",
          unknowns == 0 && samples > 1000,
          $sformatf("%0d unknown samples of %0d, first at %.3f us", unknowns, samples, unknown_at * 1e6));

    $display("tb_blotrig: %0d passed, %0d failed", passed, failed);
    if (failed > 0)
      $fatal(1, "tb_blotrig: %0d failed", failed);
    $finish(0);
  end

endmodule
