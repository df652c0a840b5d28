  // self-check tally, included in the model testbenches
  int passed = 0;
  int failed = 0;

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  function automatic bit near(input real value, input real expected, input real tolerance);
    return value - expected <= tolerance * expected && expected - value <= tolerance * expected;
  endfunction
