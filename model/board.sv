`timescale 1ns/1ps

module blotrig_board #(
  // node 1 and the divider
  parameter real c12 = 5.6e-9,
  parameter real c11 = 47e-12,
  parameter real c_sense = 5.828e-9,   // 5.827 nF and 1 pF of pin

  // The sense pin's leakage drains the divider's tap, so it is taken from the sense island while the
  // reset switch is open. It is a conductance through the measured point, i_sense_leak at
  // v_sense_leak, and the closed switch supplies it at 0 V.
  parameter real i_sense_leak = 0.0,
  parameter real v_sense_leak = 1.19,

  // switch drive
  parameter real v_shift = 1.2,        // level-shift n-MOSFET threshold
  parameter real r_pull = 20e3,
  parameter real v_switch = 1.5,       // p-MOSFET threshold magnitude
  parameter real c_gs = 250e-12,
  parameter real c_gd = 120e-12,       // at zero drain-gate voltage
  parameter real v_gd = 10.0,

  // transfer path
  parameter real l_transfer = 2.9e-3,
  parameter real r_winding = 10.0,
  parameter real v_series = 0.8,
  parameter real v_freewheel = 0.8,

  // steps, s
  parameter real t_step = 5e-9,
  parameter real t_freewheel = 100e-9,
  parameter real t_track = 100e-9
) (
  input  logic gate,
  input  logic clear,
  input  real  vbat,        // battery voltage, V
  input  real  i_charge,    // current into node 1 from a bench source, A
  output real  node1,       // V
  output real  sense,       // V
  output real  q_battery    // charge delivered to the battery so far, C
);

  localparam int OFF = 0, DELAY = 1, PLATEAU = 2, ON = 3;

  // node 1 with the divider floating, and with sense grounded
  localparam real c_divider = c12 * c11 + c12 * c_sense + c11 * c_sense;
  localparam real c_floating = c_divider / (c11 + c_sense);
  localparam real c_grounded = c12 + c11;
  localparam real v_floor = v_series - v_freewheel;
  localparam real g_sense = i_sense_leak / v_sense_leak;

  // decay rate of the sense island's charge through the leakage, node 1's charge held
  localparam real sense_rate = g_sense * (c12 + c11) / c_divider;

  // island charges of node 1 and of the sense node, and the reset switch as last published
  real q_node = 0.0;
  real q_sense = 0.0;
  logic grounded = 0;

  // the current from the bench source, integrated exactly between events
  real i_held = 0.0;
  real t_held = 0.0;

  // switch and inductor
  int mode = OFF;
  real v_gs = 0.0;
  real v_drain = 0.0;
  real i_inductor = 0.0;

  // energy ledger, J
  real e_source = 0.0;
  real e_added = 0.0;
  real e_battery = 0.0;
  real e_winding = 0.0;
  real e_diodes = 0.0;
  real e_switch = 0.0;
  real e_drive = 0.0;
  real e_reset = 0.0;
  real e_leak = 0.0;

  // steps that ended in reverse inductor current
  int reverse_steps = 0;

  // charge ledger of node 1, C
  real q_source = 0.0;
  real q_added = 0.0;
  real q_drive = 0.0;
  real q_series = 0.0;

  initial begin
    node1 = 0.0;
    sense = 0.0;
    q_battery = 0.0;
  end

  // node voltages
  function automatic real node_voltage(input real charge);
    if (grounded)
      return charge / c_grounded;
    return ((c11 + c_sense) * charge + c11 * q_sense) / c_divider;
  endfunction

  function automatic real node_charge(input real voltage);
    if (grounded)
      return voltage * c_grounded;
    return (c_divider * voltage - c11 * q_sense) / (c11 + c_sense);
  endfunction

  function automatic real sense_voltage();
    if (grounded)
      return 0.0;
    return (c11 * q_node + (c12 + c11) * q_sense) / c_divider;
  endfunction

  function automatic real now();
    return $realtime / 1s;
  endfunction

  // ledgers
  function automatic real stored_energy();
    real v_node, v_sense;

    v_node = node_voltage(q_node);
    v_sense = sense_voltage();
    return 0.5 * (c12 * v_node ** 2 + c11 * (v_node - v_sense) ** 2 + c_sense * v_sense ** 2
                  + l_transfer * i_inductor ** 2);
  endfunction

  function automatic real dissipated();
    return e_winding + e_diodes + e_switch + e_drive + e_reset + e_leak;
  endfunction

  // energy in less stored, dissipated and returned, zero when the ledger closes
  function automatic real energy_unaccounted();
    return e_source + e_added - stored_energy() - dissipated() - e_battery;
  endfunction

  function automatic real charge_unaccounted();
    return q_source + q_added - q_node - q_drive - q_series;
  endfunction

  // Between events node 1 charges at i_held, and the sense island drains through the leakage, exactly
  // for the ramp that node 1's charge makes. The leakage's energy is exact with node 1 held, and
  // taken for a straight sense ramp while it charges, when the tracking steps are short.
  task automatic advance;
    real duration, v_start, s_start, v_end, s_end, drive, slope_part, offset, decay;

    duration = now() - t_held;
    t_held = now();
    v_start = node_voltage(q_node);
    s_start = sense_voltage();
    decay = $exp(-sense_rate * duration);
    if (!grounded && sense_rate > 0.0) begin
      drive = g_sense * c11 / c_divider;
      slope_part = -drive * i_held / sense_rate;
      offset = -(slope_part + drive * q_node) / sense_rate;
      q_sense = offset + slope_part * duration + (q_sense - offset) * decay;
    end
    q_node += i_held * duration;
    q_source += i_held * duration;
    v_end = node_voltage(q_node);
    s_end = sense_voltage();
    e_source += i_held * duration * 0.5 * (v_start + v_end);
    if (i_held == 0.0 && sense_rate > 0.0)
      e_leak += 0.5 * g_sense / sense_rate * s_start * s_start * (1.0 - decay * decay);
    else
      e_leak += g_sense * duration * (s_start * s_start + s_start * s_end + s_end * s_end) / 3.0;
  endtask

  task automatic publish;
    grounded = clear;

    // the reset switch takes whatever charge holds sense at 0 V
    if (grounded)
      q_sense = -c11 * node_voltage(q_node);
    node1 = node_voltage(q_node);
    sense = sense_voltage();
  endtask

  task add_charge(input real dq);
    real v_start;

    advance;
    v_start = node_voltage(q_node);
    q_node += dq;
    q_added += dq;
    e_added += 0.5 * dq * (v_start + node_voltage(q_node));
    publish;
  endtask

  always @(i_charge) begin
    advance;
    i_held = i_charge;
    publish;
  end

  // grounding sense moves charge between C11 and C12, and releasing it freezes the sense node's charge
  always @(clear) begin
    real stored;

    advance;
    stored = stored_energy();
    publish;
    e_reset += stored - stored_energy();
  end

  always begin
    wait (i_held != 0.0);
    #(t_track * 1s);
    advance;
    publish;
  end

  // gate drive
  function automatic real gate_drain_capacitance(input real v_gate);
    real reverse;

    // cgd falls with the drain-gate voltage, as a power MOSFET's reverse transfer capacitance does
    reverse = v_gate - v_drain;
    return c_gd / (1.0 + (reverse > 0.0 ? reverse : 0.0) / v_gd);
  endfunction

  task automatic drive_gate(input real h);
    real v_source, v_gate, i_gate, dq;

    v_source = node_voltage(q_node);
    v_gate = v_source + v_gs;
    i_gate = v_gate > 0.0 ? v_gate / r_pull : 0.0;
    dq = i_gate * h;

    // gate charge to the threshold, then the Miller plateau while the drain rises
    if (mode == DELAY) begin
      v_gs -= dq / (c_gs + gate_drain_capacitance(v_gate));
      if (v_gs <= -v_switch) begin
        v_gs = -v_switch;
        mode = PLATEAU;
      end
    end else begin
      v_drain += dq / gate_drain_capacitance(v_gate);
      if (v_drain >= v_source) begin
        v_drain = v_source;
        mode = ON;
      end
    end

    q_node -= dq;
    q_drive += dq;
    e_drive += v_source * dq;
  endtask

  // series path, integrated with the drain voltage held over the step
  function automatic real slope(input real charge, input real current, input real v_drive);
    return (v_drive - v_series - vbat - r_winding * current) / l_transfer;
  endfunction

  // one Runge-Kutta step of node 1 through the closed switch
  task automatic discharge(input real h);
    real q0, i0, k1q, k1i, k2q, k2i, k3q, k3i, k4q, k4i;

    q0 = q_node;
    i0 = i_inductor;
    k1q = -i0;
    k1i = slope(q0, i0, node_voltage(q0));
    k2q = -(i0 + 0.5 * h * k1i);
    k2i = slope(q0, i0 + 0.5 * h * k1i, node_voltage(q0 + 0.5 * h * k1q));
    k3q = -(i0 + 0.5 * h * k2i);
    k3i = slope(q0, i0 + 0.5 * h * k2i, node_voltage(q0 + 0.5 * h * k2q));
    k4q = -(i0 + h * k3i);
    k4i = slope(q0, i0 + h * k3i, node_voltage(q0 + h * k3q));
    q_node = q0 + h / 6.0 * (k1q + 2.0 * k2q + 2.0 * k3q + k4q);
    i_inductor = i0 + h / 6.0 * (k1i + 2.0 * k2i + 2.0 * k3i + k4i);
  endtask

  task automatic conduct(input real h);
    real q0, i0, v0, v_end, fraction, rest, charge;

    q0 = q_node;
    i0 = i_inductor;
    rest = 0.0;

    // node 1 discharge
    // Where node 1 reaches its floor within the step, the step is cut there and the freewheel
    // diode takes the rest of it.
    if (mode == ON) begin
      v0 = node_voltage(q0);
      discharge(h);
      v_end = node_voltage(q_node);
      if (v_end < v_floor && v0 > v_floor) begin
        fraction = (v0 - v_floor) / (v0 - v_end);
        q_node = q0;
        i_inductor = i0;
        rest = (1.0 - fraction) * h;
        h = fraction * h;
        discharge(h);
        q_node = node_charge(v_floor);
      end
    end else begin
      i_inductor = i0 + h * slope(q0, i0, v_drain);
      q_node = q0 - 0.5 * (i0 + i_inductor) * h;
    end
    charge = q0 - q_node;

    // The series diode blocks reverse current, so the reverse part of the step's charge stays off
    // node 1 and out of the battery.
    if (i_inductor < 0.0) begin
      q_node += 0.5 * i_inductor * h;
      charge -= 0.5 * i_inductor * h;
      i_inductor = 0.0;
      reverse_steps++;
    end

    q_series += charge;
    if (mode != ON)
      e_switch += (node_voltage(q0) - v_drain) * charge;
    account(charge, h / 3.0 * (i0 * i0 + i0 * i_inductor + i_inductor * i_inductor), v_series);
    if (rest > 0.0)
      freewheel(rest);
  endtask

  // freewheel, exact for the first-order decay
  task automatic freewheel(input real h);
    real tau, offset, start, duration, decay, charge, square;

    tau = l_transfer / r_winding;
    offset = (v_freewheel + vbat) / r_winding;
    start = i_inductor + offset;
    duration = tau * $ln(start / offset);
    if (duration > h)
      duration = h;
    decay = $exp(-duration / tau);
    charge = start * tau * (1.0 - decay) - offset * duration;
    square = start * start * tau / 2.0 * (1.0 - decay * decay) - 2.0 * offset * start * tau * (1.0 - decay)
             + offset * offset * duration;
    i_inductor = duration < h ? 0.0 : start * decay - offset;
    if (i_inductor < 0.0)
      i_inductor = 0.0;
    account(charge, square, v_freewheel);
  endtask

  task automatic account(input real charge, input real square, input real v_diode);
    q_battery += charge;
    e_battery += vbat * charge;
    e_winding += r_winding * square;
    e_diodes += v_diode * charge;
  endtask

  // transfer
  task automatic step(output real h);
    real v_source;

    if (!gate)
      mode = OFF;
    else if (mode == OFF && vbat > v_shift) begin
      // C13 passes the whole gate step to the level shift, whose gate rests at ground between pulses
      mode = DELAY;
      v_gs = 0.0;
      v_drain = vbat;
    end

    v_source = node_voltage(q_node);
    if (mode == DELAY || mode == PLATEAU) begin
      h = t_step;
      drive_gate(h);
      if (mode == PLATEAU && (i_inductor > 0.0 || v_drain - v_series > vbat))
        conduct(h);
    end else if (mode == ON && v_source > v_floor && (i_inductor > 0.0 || v_source - v_series > vbat)) begin
      h = t_step;
      conduct(h);
    end else if (i_inductor > 0.0) begin
      h = t_freewheel;
      freewheel(h);
    end else
      h = t_step;
  endtask

  always begin
    real h;

    wait (gate);
    advance;
    while (gate || i_inductor > 0.0) begin
      step(h);
      publish;
      #(h * 1s);
      advance;
    end
    mode = OFF;
    publish;
  end

endmodule
