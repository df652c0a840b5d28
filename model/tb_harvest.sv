`timescale 1ns/1ps

module tb_harvest;

  // parasitics, none by default
  parameter real c_node2 = 0.0;
  parameter real c_node3 = 0.0;
  parameter real i_sense_leak = 0.0;
  parameter real v_sense_leak = 1.19;

  // board and doubler
  localparam real c12 = 5.6e-9;
  localparam real c11 = 47e-12;
  localparam real c_sense = 5.828e-9;
  localparam real c_node1 = c12 + c11 * c_sense / (c11 + c_sense);
  localparam real c_min = 10e-12;
  localparam real c_max = 100e-12;
  localparam real frequency = 20.0;
  localparam real v_diode = 0.6;
  localparam real v_seed = 3.0;

  // supplies
  localparam real v_supply = 3.6;
  localparam real v_battery = 3.6;
  localparam real v_reference = 1.20;

  real vdd = 0.0;
  real vref = 0.0;
  real vbat = v_battery;
  real i_charge = 0.0;
  logic gate;
  logic clear;
  real ivdd;
  real node1;
  real sense;
  real q_battery;

  blotrig controller (.vdd(vdd), .vref(vref), .sense(sense), .gate(gate), .clear(clear), .ivdd(ivdd));

  blotrig_board #(.c12(c12), .c11(c11), .c_sense(c_sense), .i_sense_leak(i_sense_leak), .v_sense_leak(v_sense_leak)) board (
    .gate(gate), .clear(clear), .vbat(vbat), .i_charge(i_charge),
    .node1(node1), .sense(sense), .q_battery(q_battery)
  );

  bennet_doubler #(.c_min(c_min), .c_max(c_max), .frequency(frequency), .v_diode(v_diode), .v_seed(v_seed),
                   .c_node1(c_node1), .c_node2(c_node2), .c_node3(c_node3)) doubler ();

  function automatic real now;
    return $realtime / 1s;
  endfunction

  // records of one cycle
  int shots = 0;
  real peak = 0.0;
  real low = 0.0;
  real drawn = 0.0;
  real drawn_at = 0.0;
  real drawn_current = 0.0;
  real battery_at_start = 0.0;

  always @(posedge gate)
    shots++;

  always @(node1) begin
    if (node1 > peak) peak = node1;
    if (node1 < low) low = node1;
  end

  always @(ivdd) begin
    drawn += drawn_current * (now() - drawn_at);
    drawn_at = now();
    drawn_current = ivdd;
  end

  task automatic close_cycle(output real highest, lowest, battery, controller);
    drawn += drawn_current * (now() - drawn_at);
    drawn_at = now();
    highest = peak;
    lowest = low;
    controller = drawn;
    battery = q_battery - battery_at_start;

    drawn = 0.0;
    battery_at_start = q_battery;
    peak = node1;
    low = node1;
  endtask

  // ledgers, checked after every cycle
  localparam real board_tolerance = 1e-5;
  localparam real doubler_tolerance = 1e-9;

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  task automatic check_ledgers(input int cycle);
    real energy_in, energy_error, charge_error, doubler_error;

    energy_in = board.e_source + board.e_added;
    energy_error = magnitude(board.energy_unaccounted());
    charge_error = magnitude(board.charge_unaccounted());
    doubler_error = magnitude(doubler.unaccounted());
    if (energy_error > board_tolerance * energy_in)
      $fatal(1, "tb_harvest: cycle %0d: %g J of the board's %g J unaccounted", cycle, energy_error, energy_in);
    if (charge_error > 1e-9 * (board.q_source + board.q_added))
      $fatal(1, "tb_harvest: cycle %0d: %g C of node 1's charge unaccounted", cycle, charge_error);
    if (doubler_error > doubler_tolerance * doubler.work)
      $fatal(1, "tb_harvest: cycle %0d: %g J of the doubler's %g J of work unaccounted", cycle, doubler_error,
             doubler.work);
  endtask

  // run
  string params, path;
  real seconds;
  int cycles, file;

  initial begin
    real dq, gap, highest, lowest, battery, controller;

    if (!$value$plusargs("blotrig_params=%s", params))
      $fatal(1, "tb_harvest: no controller parameter file, run with +blotrig_params=PATH");
    if (!$value$plusargs("harvest_csv=%s", path))
      $fatal(1, "tb_harvest: no output file, run with +harvest_csv=PATH");
    if (!$value$plusargs("harvest_seconds=%f", seconds) || seconds <= 0.0)
      $fatal(1, "tb_harvest: no run length, run with +harvest_seconds=SECONDS");
    cycles = $rtoi(seconds * frequency + 0.5);

    file = $fopen(path, "w");
    if (file == 0)
      $fatal(1, "tb_harvest: %s cannot be written", path);
    $fwrite(file, "# written by model/tb_harvest.sv\n");
    $fwrite(file, "# params %s\n", params);
    $fwrite(file, "# seconds %g\n# cycles %0d\n", seconds, cycles);
    $fwrite(file, "# vdd %g\n# vbat %g\n# vref %g\n", v_supply, v_battery, v_reference);
    $fwrite(file, "# frequency %g\n# c_min %g\n# c_max %g\n# v_diode %g\n# v_seed %g\n",
            frequency, c_min, c_max, v_diode, v_seed);
    $fwrite(file, "# c12 %g\n# c11 %g\n# c_sense %g\n", c12, c11, c_sense);
    $fwrite(file, "# c_node2 %g\n# c_node3 %g\n# i_sense_leak %g\n# v_sense_leak %g\n", c_node2, c_node3,
            i_sense_leak, v_sense_leak);
    $fwrite(file, "cycle,time_s,node1_peak_v,node1_low_v,battery_charge_c,shots,controller_charge_c\n");

    vdd = v_supply;
    vref = v_reference;

    // a cycle turns into phase 2 and back into phase 1, and its row is written just before the next one
    for (int cycle = 1; cycle <= cycles; cycle++) begin
      repeat (2) begin
        doubler.turn(board.node1, dq);
        board.add_charge(dq);
        gap = board.node1 - doubler.node1;
        if (gap > 1e-6 * (1.0 + board.node1) || -gap > 1e-6 * (1.0 + board.node1))
          $fatal(1, "tb_harvest: node 1 at %g V on the board and %g V in the doubler", board.node1, doubler.node1);
        #(doubler.half_period * 1s);
      end

      close_cycle(highest, lowest, battery, controller);
      $fwrite(file, "%0d,%.6f,%.6e,%.6e,%.6e,%0d,%.6e\n", cycle, now(), highest, lowest, battery, shots, controller);
      check_ledgers(cycle);
    end

    $fwrite(file, "# board_in_j %.6e\n# board_battery_j %.6e\n# board_dissipated_j %.6e\n", board.e_source + board.e_added,
            board.e_battery, board.dissipated());
    $fwrite(file, "# board_stored_j %.6e\n# board_unaccounted_j %.6e\n", board.stored_energy(), board.energy_unaccounted());
    $fwrite(file, "# doubler_work_j %.6e\n# doubler_diodes_j %.6e\n# doubler_drop_j %.6e\n", doubler.work,
            doubler.e_diodes, doubler.e_drop);
    $fwrite(file, "# doubler_stored_j %.6e\n# doubler_node1_j %.6e\n# doubler_unaccounted_j %.6e\n",
            doubler.own_energy() - doubler.own_at_start, doubler.delivered(), doubler.unaccounted());
    $fwrite(file, "# end\n");
    $fclose(file);
    $display("tb_harvest: %0d cycles, %0d shots, %g C into the battery", cycles, shots, q_battery);
    $finish(0);
  end

endmodule
