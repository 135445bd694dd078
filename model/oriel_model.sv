`timescale 1ns/1ps

module oriel_model (
  input  logic       clk,
  input  logic       tmode,
  input  logic       rst1,
  input  logic       rst2,
  input  logic       dac_en,
  input  real        u,
  output logic [6:0] therm,
  output real        x1,
  output real        x2
);

  localparam int NAMES = 39;
  localparam int STATES = 5;
  localparam int SIZE = 8;
  localparam int CACHE = 4;
  localparam real PI = 3.141592653589793;
  localparam real TOLERANCE = 0.6e-12;

  // parameters
  real period, r1, c1, a0_1, gbw_1, vlim_1, r2, c2, a0_2, gbw_2, vlim_2;
  real ra, rb, node_tau, delay, noise_psd;
  real th [0:6];
  real dac [0:6];
  real dac0 [0:6];
  int steps;
  longint seed;
  logic ready = 1'b0;

  // state: integ1's capacitor and output, integ2's capacitor and output, summing node
  localparam int Q1 = 0, X1 = 1, Q2 = 2, X2 = 3, NODE = 4;
  real state [0:STATES-1];
  real plant [0:SIZE*SIZE-1];
  real table_tau [0:CACHE-1];
  real table_map [0:CACHE*SIZE*SIZE-1];
  int table_next;

  // inputs held over one piece, and the currents of the retimed bits
  real input_volts, dac_amps, dac0_amps, main_amps, direct_amps;

  // timing within the clock, relative to the last rising edge
  real anchor, local_time, step_time, switch_at, u_last, time_last, time_now;
  int grid;
  logic switch_pending;
  logic [6:0] decision;
  longint unsigned random_state;

  // $realtime is read on its own, because inside an expression Verilator takes it in whole time units
  function real seconds();
    real now;
    now = $realtime;
    return now * 1e-9;
  endfunction

  // a decimal number in full: sign, digits with at most one point, then an optional exponent
  function automatic bit is_number(input string text);
    int i = 0;
    int digits = 0;
    int points = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    for (; i < text.len() && ((text[i] >= "0" && text[i] <= "9") || text[i] == "."); i++) begin
      if (text[i] == ".") points++;
      else digits++;
    end
    if (digits == 0 || points > 1) return 1'b0;
    if (i == text.len()) return 1'b1;
    if (text[i] != "e" && text[i] != "E") return 1'b0;
    i++;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    if (i == text.len()) return 1'b0;
    for (; i < text.len(); i++)
      if (text[i] < "0" || text[i] > "9") return 1'b0;
    return 1'b1;
  endfunction

  function automatic string name_of(input int index);
    case (index)
      0: return "period";
      1: return "steps";
      2: return "r1";
      3: return "c1";
      4: return "a0_1";
      5: return "gbw_1";
      6: return "vlim_1";
      7: return "r2";
      8: return "c2";
      9: return "a0_2";
      10: return "gbw_2";
      11: return "vlim_2";
      12: return "ra";
      13: return "rb";
      14: return "node_tau";
      15: return "delay";
      16: return "noise_psd";
      17: return "seed";
      default: ;
    endcase
    if (index < 25) return $sformatf("th_%0d", index - 18);
    if (index < 32) return $sformatf("dac_%0d", index - 25);
    return $sformatf("dac0_%0d", index - 32);
  endfunction

  function automatic int name_index(input string name);
    for (int i = 0; i < NAMES; i++)
      if (name == name_of(i)) return i;
    return -1;
  endfunction

  task automatic read_params();
    string path, line, name, text, extra;
    real values [0:NAMES-1];
    bit seen [0:NAMES-1];
    int handle, fields, index, line_number;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "oriel_model: no +params=FILE");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "oriel_model: cannot open %s", path);
    for (int i = 0; i < NAMES; i++) seen[i] = 1'b0;
    line_number = 0;
    while ($fgets(line, handle) > 0) begin
      line_number++;
      name = "";
      text = "";
      // a line that ends before the third field gives -1 in Verilator, not the count
      fields = $sscanf(line, "%s %s", name, text);
      if (fields <= 0 || name.len() == 0 || name.substr(0, 0) == "#") continue;
      index = name_index(name);
      if (fields != 2 || $sscanf(line, "%s %s %s", name, text, extra) == 3 || index < 0 || !is_number(text) ||
          $sscanf(text, "%f", values[index]) != 1)
        $fatal(1, "oriel_model: %s line %0d not understood: %s", path, line_number, line);
      seen[index] = 1'b1;
    end
    $fclose(handle);
    for (int i = 0; i < NAMES; i++)
      if (!seen[i]) $fatal(1, "oriel_model: %s lacks %s", path, name_of(i));

    period = values[0];
    steps = int'(values[1]);
    r1 = values[2];
    c1 = values[3];
    a0_1 = values[4];
    gbw_1 = values[5];
    vlim_1 = values[6];
    r2 = values[7];
    c2 = values[8];
    a0_2 = values[9];
    gbw_2 = values[10];
    vlim_2 = values[11];
    ra = values[12];
    rb = values[13];
    node_tau = values[14];
    delay = values[15];
    noise_psd = values[16];
    seed = longint'(values[17]);
    for (int j = 0; j < 7; j++) begin
      th[j] = values[18 + j];
      dac[j] = values[25 + j];
      dac0[j] = values[32 + j];
    end

    if (!(period > 0 && steps >= 2 && real'(steps) == values[1] && r1 > 0 && c1 > 0 && a0_1 > 0 &&
          gbw_1 > 0 && vlim_1 > 0 && r2 > 0 && c2 > 0 && a0_2 > 0 && gbw_2 > 0 && vlim_2 > 0 &&
          ra > 0 && rb > 0 && node_tau > 0 && delay > 0 && delay < period && noise_psd >= 0 &&
          real'(seed) == values[17]))
      $fatal(1, "oriel_model: %s has a value out of range", path);
  endtask

  // state equations; every term is linear, so the plant matrix is read off them
  task automatic rates(
    input real q1, input real x1_now, input real q2, input real x2_now, input real node,
    input real input_volts, input real dac_amps, input real dac0_amps,
    output real dq1, output real dx1, output real dq2, output real dx2, output real dnode);
    real ground1, ground2, lag1, lag2, node_ohm;

    // integ1: RC around a single-pole OTA, ground1 is the virtual-ground difference
    ground1 = q1 - x1_now;
    lag1 = a0_1 / (2 * PI * gbw_1);
    dq1 = ((input_volts - ground1) / r1 + dac_amps) / c1;
    dx1 = (a0_1 * ground1 - x1_now) / lag1;

    // integ2, driven by x1
    ground2 = q2 - x2_now;
    lag2 = a0_2 / (2 * PI * gbw_2);
    dq2 = (x1_now - ground2) / r2 / c2;
    dx2 = (a0_2 * ground2 - x2_now) / lag2;

    // passive summing node with dac0 into it
    node_ohm = ra * rb / (ra + rb);
    dnode = (node_ohm * (x1_now / ra + x2_now / rb + dac0_amps) - node) / node_tau;
  endtask

  task automatic build_plant();
    real column [0:SIZE-1];
    real derivative [0:STATES-1];
    for (int c = 0; c < SIZE; c++) begin
      for (int i = 0; i < SIZE; i++) column[i] = (i == c) ? 1.0 : 0.0;
      rates(column[0], column[1], column[2], column[3], column[4], column[5], column[6], column[7],
            derivative[0], derivative[1], derivative[2], derivative[3], derivative[4]);
      for (int r = 0; r < SIZE; r++) plant[r * SIZE + c] = (r < STATES) ? derivative[r] : 0.0;
    end
  endtask

  // exact step of the linear plant over tau with the inputs held: expm([A B; 0 0] tau)
  real term [0:SIZE*SIZE-1];
  real total [0:SIZE*SIZE-1];
  real scratch [0:SIZE*SIZE-1];

  task automatic multiply_into_scratch(input bit total_by_total, input real scale);
    real sum;
    for (int r = 0; r < SIZE; r++)
      for (int c = 0; c < SIZE; c++) begin
        sum = 0.0;
        for (int k = 0; k < SIZE; k++)
          sum += total_by_total ? total[r * SIZE + k] * total[k * SIZE + c]
                                : term[r * SIZE + k] * plant[k * SIZE + c] * scale;
        scratch[r * SIZE + c] = sum;
      end
  endtask

  task automatic discretize(input real tau, input int slot);
    real norm, row, scale;
    int squarings;
    norm = 0.0;
    for (int r = 0; r < SIZE; r++) begin
      row = 0.0;
      for (int c = 0; c < SIZE; c++) row += (plant[r * SIZE + c] < 0 ? -plant[r * SIZE + c] : plant[r * SIZE + c]);
      if (row * tau > norm) norm = row * tau;
    end
    squarings = 0;
    while (norm > 0.25) begin
      norm /= 2;
      squarings++;
    end
    scale = tau / (2.0 ** squarings);

    for (int i = 0; i < SIZE * SIZE; i++) begin
      term[i] = (i % (SIZE + 1) == 0) ? 1.0 : 0.0;
      total[i] = term[i];
    end
    for (int order = 1; order <= 14; order++) begin
      multiply_into_scratch(1'b0, scale / order);
      for (int i = 0; i < SIZE * SIZE; i++) begin
        term[i] = scratch[i];
        total[i] += term[i];
      end
    end
    repeat (squarings) begin
      multiply_into_scratch(1'b1, 1.0);
      for (int i = 0; i < SIZE * SIZE; i++) total[i] = scratch[i];
    end

    table_tau[slot] = tau;
    for (int i = 0; i < SIZE * SIZE; i++) table_map[slot * SIZE * SIZE + i] = total[i];
  endtask

  function int find_slot(input real tau);
    for (int slot = 0; slot < CACHE; slot++) begin
      if (table_tau[slot] > 0 && tau - table_tau[slot] < 1e-18 && table_tau[slot] - tau < 1e-18) return slot;
    end
    return -1;
  endfunction

  // seeded gaussian source (xorshift64* and Box-Muller)
  function automatic real uniform();
    random_state ^= random_state >> 12;
    random_state ^= random_state << 25;
    random_state ^= random_state >> 27;
    return (real'((random_state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(2 * PI * uniform());
  endfunction

  // differential dac currents of the retimed bits; a high unit sinks from the p side and sources into the n side
  task set_dac_currents();
    main_amps = 0.0;
    direct_amps = 0.0;
    for (int j = 0; j < 7; j++) begin
      main_amps += (therm[j] ? -2.0 : 2.0) * dac[j];
      direct_amps += (therm[j] ? -2.0 : 2.0) * dac0[j];
    end
  endtask

  function real row(input int base);
    return table_map[base] * state[Q1] + table_map[base + 1] * state[X1] + table_map[base + 2] * state[Q2]
         + table_map[base + 3] * state[X2] + table_map[base + 4] * state[NODE]
         + table_map[base + 5] * input_volts + table_map[base + 6] * dac_amps + table_map[base + 7] * dac0_amps;
  endfunction

  task step(input real tau, input real middle);
    real q1_next, x1_next, q2_next, x2_next, node_next;
    int slot, base;

    slot = tau == step_time ? 0 : find_slot(tau);
    if (slot < 0) begin
      slot = table_next;
      table_next = 1 + table_next % (CACHE - 1);
      discretize(tau, slot);
    end
    base = slot * SIZE * SIZE;

    // a white source of one-sided density S held for tau has variance S / (2 tau) at low frequency
    input_volts = u_last + (u - u_last) * (middle - time_last) / (time_now - time_last);
    if (noise_psd > 0) input_volts += $sqrt(noise_psd / (2 * tau)) * gaussian();
    dac_amps = (dac_en && !tmode) ? main_amps : 0.0;
    dac0_amps = (dac_en && !tmode) ? direct_amps : 0.0;

    q1_next = row(base + Q1 * SIZE);
    x1_next = row(base + X1 * SIZE);
    q2_next = row(base + Q2 * SIZE);
    x2_next = row(base + X2 * SIZE);
    node_next = row(base + NODE * SIZE);
    state[Q1] = q1_next;
    state[X1] = x1_next;
    state[Q2] = q2_next;
    state[X2] = x2_next;
    state[NODE] = node_next;

    // output limits and resets
    if (state[X1] > vlim_1) state[X1] = vlim_1;
    if (state[X1] < -vlim_1) state[X1] = -vlim_1;
    if (state[X2] > vlim_2) state[X2] = vlim_2;
    if (state[X2] < -vlim_2) state[X2] = -vlim_2;
    if (rst1) begin
      state[Q1] = 0.0;
      state[X1] = 0.0;
    end
    if (rst2 || tmode) begin
      state[Q2] = 0.0;
      state[X2] = 0.0;
    end
  endtask

  function real next_boundary();
    real boundary;
    boundary = (grid + 1) * step_time;
    if (switch_pending && switch_at > local_time && switch_at < boundary) boundary = switch_at;
    return boundary;
  endfunction

  // bring the state up to the given time, piece by piece between the grid and the dac switch, with the
  // input interpolated between the last two calls
  task advance_to(input real now);
    real target, boundary;
    target = now - anchor;
    time_now = now;
    while (local_time < target - TOLERANCE) begin
      boundary = next_boundary();
      if (boundary > target + TOLERANCE) boundary = target;
      step(boundary - local_time, anchor + 0.5 * (boundary + local_time));
      local_time = boundary;
      if (local_time >= (grid + 1) * step_time - 1e-18) grid++;
      if (switch_pending && local_time >= switch_at - 1e-18) begin
        therm = decision;
        set_dac_currents();
        switch_pending = 1'b0;
      end
    end
    u_last = u;
    time_last = now;
    x1 = state[X1];
    x2 = state[X2];
  endtask

  initial begin
    read_params();
    build_plant();
    step_time = period / steps;
    for (int slot = 0; slot < CACHE; slot++) table_tau[slot] = 0.0;
    discretize(step_time, 0);
    table_next = 1;
    for (int r = 0; r < STATES; r++) state[r] = 0.0;
    random_state = longint'(seed) ^ 64'h9E3779B97F4A7C15;
    if (random_state == 0) random_state = 64'h9E3779B97F4A7C15;
    anchor = seconds();
    local_time = 0.0;
    grid = 0;
    switch_pending = 1'b0;
    u_last = u;
    time_last = anchor - period;
    therm = 7'b0;
    set_dac_currents();
    x1 = 0.0;
    x2 = 0.0;
    ready = 1'b1;
  end

  // comparators decide on the node at the rising edge
  always @(posedge clk) begin
    if (ready) begin
      advance_to(seconds());
      // an edge before the last switch (an irregular clock) applies it at once
      if (switch_pending) begin
        therm = decision;
        set_dac_currents();
      end
      switch_pending = 1'b0;
      anchor = seconds();
      local_time = 0.0;
      grid = 0;
      if (!tmode) begin
        for (int j = 0; j < 7; j++) decision[j] = state[NODE] > th[j];
        switch_at = delay;
        switch_pending = 1'b1;
      end
    end
  end

  // retimed bits and both dacs switch delay after the edge
  always begin
    wait (switch_pending);
    #((anchor + switch_at - seconds()) * 1e9);
    advance_to(seconds());
  end

endmodule
