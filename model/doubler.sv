`timescale 1ns/1ps

// Bennet doubler on the two-phase charge-conservation model of "Control Systems for Regenerative
// Electrostatic Vibrational Energy Harvesting Devices" (M. Domingues, COPPE/UFRJ, 2012), sections
// 2.2.1 and 2.2.3. Node 1 holds c_node1 to ground, Ca joins node 1 to node 2 and Cb joins node 2 to
// node 3. D1 conducts from node 3 to node 1, D2 from node 2 to ground and D3 from ground to node 3.
// Phase 1 (copy) has Ca at c_min and Cb at c_max, phase 2 (doubling) the reverse. Nodes 2 and 3 may
// hold a capacitance to ground (the diodes' junctions), and node 1 a leakage resistance to ground.
module bennet_doubler #(
  parameter real c_min = 10e-12,
  parameter real c_max = 100e-12,
  parameter real frequency = 20.0,
  parameter real v_diode = 0.6,
  parameter real v_seed = 3.0,       // across Cb at the start, node 2 and node 1 at 0 V
  parameter real c_node1 = 5.6466e-9,  // C12 and the divider in series
  parameter real c_node2 = 0.0,
  parameter real c_node3 = 0.0,
  parameter real r_leak = 1.0 / 0.0,   // node 1 to ground, none by default
  parameter int swap_steps = 1
) (
  output int  phase,
  output real ca,
  output real cb,
  output real node1,
  output real node2,
  output real node3
);

  localparam real half_period = 0.5 / frequency;

  // island charges of nodes 1, 2 and 3
  real q1, q2, q3;

  // charge through each diode so far, C
  real through_d1 = 0.0;
  real through_d2 = 0.0;
  real through_d3 = 0.0;

  // energy account, J
  // The variable capacitors' work goes into the stored energy of Ca, Cb and the parasitic
  // capacitors, into the diodes, and into node 1, whose share is what its own capacitor holds
  // beyond the start plus what the leakage and an outside discharge took from it. A swap in one step
  // lets the diodes conduct hard, so e_diodes then holds far more than the drop's share e_drop, and
  // the work is that much more than a gradual swap to the same state takes.
  real work = 0.0;
  real e_diodes = 0.0;
  real e_drop = 0.0;
  real e_leak = 0.0;
  real e_drawn = 0.0;
  real own_at_start = 0.0;
  real node1_at_start = 0.0;

  // scratch for the diode solution
  real forward [3];
  real response [9];
  real matrix [9];
  real target [3];
  real flow [3];

  initial begin
    phase = 1;
    ca = c_min;
    cb = c_max;
    q3 = cb * v_seed;
    q2 = -q3;
    q1 = 0.0;
    publish;
    open_account;
  end

  // node voltages, node 3 eliminated into node 2 and node 2 into node 1
  task automatic voltages(input real charge1, charge2, charge3, output real v1, v2, v3);
    real c3_total, c2_total, carried;

    c3_total = cb + c_node3;
    c2_total = ca + cb + c_node2 - cb * cb / c3_total;
    carried = charge2 + cb * charge3 / c3_total;
    v1 = (charge1 + ca * carried / c2_total) / node1_capacitance();
    v2 = (carried + ca * v1) / c2_total;
    v3 = (charge3 + cb * v2) / c3_total;
  endtask

  // capacitance at node 1 with nodes 2 and 3 floating
  function automatic real node1_capacitance();
    real c3_total, c2_total;

    c3_total = cb + c_node3;
    c2_total = ca + cb + c_node2 - cb * cb / c3_total;
    return c_node1 + ca - ca * ca / c2_total;
  endfunction

  // stored energy
  function automatic real own_energy();
    return 0.5 * (ca * (node1 - node2) ** 2 + cb * (node2 - node3) ** 2 + c_node2 * node2 ** 2
                  + c_node3 * node3 ** 2);
  endfunction

  function automatic real node1_energy();
    return 0.5 * c_node1 * node1 ** 2;
  endfunction

  function automatic real delivered();
    return node1_energy() - node1_at_start + e_leak + e_drawn;
  endfunction

  // work less everything it went into, zero when the account closes
  function automatic real unaccounted();
    return work - (own_energy() - own_at_start) - e_diodes - delivered();
  endfunction

  task automatic open_account;
    work = 0.0;
    e_diodes = 0.0;
    e_drop = 0.0;
    e_leak = 0.0;
    e_drawn = 0.0;
    own_at_start = own_energy();
    node1_at_start = node1_energy();
  endtask

  // state from node voltages in the given phase, for testbenches
  task automatic load(input int new_phase, input real v1, v2, v3);
    phase = new_phase;
    ca = phase == 1 ? c_min : c_max;
    cb = phase == 1 ? c_max : c_min;
    q1 = c_node1 * v1 + ca * (v1 - v2);
    q2 = ca * (v2 - v1) + cb * (v2 - v3) + c_node2 * v2;
    q3 = cb * (v3 - v2) + c_node3 * v3;
    publish;
    open_account;
  endtask

  task automatic publish;
    voltages(q1, q2, q3, node1, node2, node3);
  endtask

  // forward voltages of D1, D2 and D3 after charges x1, x2, x3 have passed them
  task automatic forward_after(input real x1, x2, x3, output real f1, f2, f3);
    real v1, v2, v3;

    voltages(q1 + x1, q2 - x2, q3 - x1 + x3, v1, v2, v3);
    f1 = v3 - v1;
    f2 = v2;
    f3 = -v3;
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real determinant(input real a11, a12, a13, a21, a22, a23, a31, a32, a33);
    return a11 * (a22 * a33 - a23 * a32) - a12 * (a21 * a33 - a23 * a31) + a13 * (a21 * a32 - a22 * a31);
  endfunction

  task automatic solve_flows(output bit ok);
    real d;

    d = determinant(matrix[0], matrix[1], matrix[2], matrix[3], matrix[4], matrix[5],
                    matrix[6], matrix[7], matrix[8]);
    ok = d != 0.0;
    if (!ok) return;
    flow[0] = determinant(target[0], matrix[1], matrix[2], target[1], matrix[4], matrix[5],
                          target[2], matrix[7], matrix[8]) / d;
    flow[1] = determinant(matrix[0], target[0], matrix[2], matrix[3], target[1], matrix[5],
                          matrix[6], target[2], matrix[8]) / d;
    flow[2] = determinant(matrix[0], matrix[1], target[0], matrix[3], matrix[4], target[1],
                          matrix[6], matrix[7], target[2]) / d;
  endtask

  // diodes
  // Every set of conducting diodes is tried in turn. The network is linear with a positive definite
  // capacitance matrix, so exactly one set carries forward charge only and leaves every other diode
  // at or below its drop.
  task automatic settle;
    real f1, f2, f3, slack;
    bit ok, found;

    forward_after(0.0, 0.0, 0.0, forward[0], forward[1], forward[2]);
    for (int k = 0; k < 3; k++) begin
      forward_after(k == 0, k == 1, k == 2, f1, f2, f3);
      response[k] = forward[0] - f1;
      response[3 + k] = forward[1] - f2;
      response[6 + k] = forward[2] - f3;
    end

    slack = 1e-9 * (1.0 + magnitude(forward[0]) + magnitude(forward[1]) + magnitude(forward[2]));

    found = 0;
    for (int conducting = 0; conducting < 8 && !found; conducting++) begin
      for (int j = 0; j < 3; j++) begin
        for (int k = 0; k < 3; k++)
          matrix[3 * j + k] = conducting[j] ? response[3 * j + k] : real'(j == k);
        target[j] = conducting[j] ? forward[j] - v_diode : 0.0;
      end
      solve_flows(ok);
      if (!ok) continue;

      forward_after(flow[0], flow[1], flow[2], f1, f2, f3);
      found = 1;
      for (int j = 0; j < 3; j++)
        if (conducting[j] ? flow[j] < -1e-21 : (j == 0 ? f1 : j == 1 ? f2 : f3) > v_diode + slack)
          found = 0;
    end
    if (!found)
      $fatal(1, "bennet_doubler: no diode state fits forward voltages %g, %g and %g V", forward[0], forward[1],
             forward[2]);

    // the network is linear, so the energy released is each flow times the mean of its forward
    // voltage before and after
    e_diodes += 0.5 * ((forward[0] + f1) * flow[0] + (forward[1] + f2) * flow[1] + (forward[2] + f3) * flow[2]);
    e_drop += v_diode * (flow[0] + flow[1] + flow[2]);

    q1 += flow[0];
    q2 -= flow[1];
    q3 += flow[2] - flow[0];
    through_d1 += flow[0];
    through_d2 += flow[1];
    through_d3 += flow[2];
  endtask

  // node 1 moved from outside, with nodes 2 and 3 floating along
  task automatic place(input real v_node1);
    real dq1;

    dq1 = node1_capacitance() * (v_node1 - node1);
    e_drawn -= 0.5 * (node1 + v_node1) * dq1;
    q1 += dq1;
    publish;
  endtask

  // node 1 moved from outside, then the diodes conduct; dq is the charge that the doubler then adds to
  // node 1's capacitance
  task follow(input real v_node1, output real dq);
    place(v_node1);
    settle;
    publish;
    dq = c_node1 * (node1 - v_node1);
  endtask

  // Node 1 leaks for the given time with nodes 2 and 3 floating, and the diodes conduct at its end, as
  // after a discharge from outside. Over a half cycle the leakage moves node 1 by little, so a diode
  // that starts to conduct within the time changes the decay by a negligible amount.
  task leak(input real duration);
    real capacitance, v_start, decay;

    capacitance = node1_capacitance();
    v_start = node1;
    decay = $exp(-duration / (r_leak * capacitance));
    q1 += capacitance * v_start * (decay - 1.0);
    e_leak += 0.5 * capacitance * v_start * v_start * (1.0 - decay * decay);
    publish;
    settle;
    publish;
  endtask

  // one phase transition, with node 1 at v_node1 just before it
  task turn(input real v_node1, output real dq);
    real stored, ca_from, cb_from, ca_to, cb_to;

    follow(v_node1, dq);

    // Ca and Cb move in equal steps at constant island charge, which takes the work, and the diodes
    // conduct after each step
    phase = 3 - phase;
    ca_from = ca;
    cb_from = cb;
    ca_to = phase == 1 ? c_min : c_max;
    cb_to = phase == 1 ? c_max : c_min;
    for (int k = 1; k <= swap_steps; k++) begin
      stored = own_energy() + node1_energy();
      ca = k == swap_steps ? ca_to : ca_from + (ca_to - ca_from) * k / swap_steps;
      cb = k == swap_steps ? cb_to : cb_from + (cb_to - cb_from) * k / swap_steps;
      publish;
      work += own_energy() + node1_energy() - stored;
      settle;
      publish;
    end

    dq = c_node1 * (node1 - v_node1);
  endtask

endmodule
