// DWA logic self-checking bench

`timescale 1ns / 1ps

module dwa_bench;

  localparam real PERIOD = 976.5625;
  localparam int ELEMENTS = 7;
  localparam int WAKE_CYCLES = 4;
  localparam int RANDOM_CYCLES = 20000;
  localparam int SEED = 20240607;

  logic       p1 = 1'b0;
  logic       strobe = 1'b0;
  logic       pd = 1'b0;
  logic       dwa_en = 1'b1;
  logic [6:0] therm = 7'd0;
  logic [6:0] sel;
  logic [2:0] d;
  logic [6:0] held;
  logic       preset;
  logic       preset_n;

  dwa dut (
    .p1       (p1),
    .strobe   (strobe),
    .pd       (pd),
    .dwa_en   (dwa_en),
    .therm    (therm),
    .sel      (sel),
    .d        (d),
    .held     (held),
    .preset   (preset),
    .preset_n (preset_n)
  );

  // Reference model
  // It counts the elements in use on a ring of seven, from the architecture's description,
  // and reacts to the same edges as the logic.
  int         model_pointer = 0;
  int         model_wake = 0;
  logic [6:0] model_sel = 7'd0;
  logic [2:0] model_d = 3'd0;
  logic [6:0] model_held = 7'd0;
  logic       model_preset;

  function automatic int ones(input logic [6:0] word);
    int total = 0;
    for (int i = 0; i < ELEMENTS; i++) total += (word[i] === 1'b1) ? 1 : 0;
    return total;
  endfunction

  function automatic logic [6:0] ring(input int first, input int count);
    logic [6:0] word = 7'd0;
    for (int step = 0; step < count; step++) word[(first + step) % ELEMENTS] = 1'b1;
    return word;
  endfunction

  always @(negedge strobe or posedge pd) begin
    if (pd) begin
      model_pointer = 0;
      model_sel = 7'd0;
      model_d = 3'd0;
      model_held = 7'd0;
    end else begin
      model_sel = ring(dwa_en ? model_pointer : 0, ones(therm));
      model_d = 3'(ones(therm));
      model_held = therm;
      model_pointer = dwa_en ? (model_pointer + ones(therm)) % ELEMENTS : 0;
    end
  end

  always @(posedge p1 or posedge pd) begin
    if (pd) model_wake = 0;
    else if (model_wake < WAKE_CYCLES) model_wake = model_wake + 1;
  end

  assign model_preset = pd || (model_wake < WAKE_CYCLES);

  // Compare every output with the model
  int failures = 0;
  int checks = 0;
  int cases = 0;

  task automatic check();
    checks++;
    if (sel !== model_sel || d !== model_d || held !== model_held || preset !== model_preset
        || preset_n !== !model_preset) begin
      failures++;
      if (failures <= 10)
        $display("logic: mismatch at %0t: sel %b d %0d held %b preset %b preset_n %b, expected sel %b d %0d held %b preset %b",
                 $realtime, sel, d, held, preset, preset_n, model_sel, model_d, model_held,
                 model_preset);
    end
  endtask

  // One clock cycle
  // p1 rises at 0 and falls at 450 ns, p1d follows 5 ns later, and the thermometer arrives
  // 4 ns before p1d falls. A PD edge at pd_rise or pd_fall (ns into the cycle, -1 for none)
  // is applied too. The outputs are checked 1 ns after every edge and just before p1d falls,
  // and a check due at the time of an edge is made before that edge.
  localparam int P1_RISE = 0, STROBE_RISE = 1, P1_FALL = 2, THERM = 3, STROBE_FALL = 4, PD_RISE = 5,
                 PD_FALL = 6, CHECK = 7;

  task automatic cycle(input logic [6:0] word, input logic enable, input real pd_rise = -1,
                       input real pd_fall = -1);
    real now;
    real times[16];
    int kinds[16];
    int count;

    // List each edge and its check
    count = 0;
    for (int kind = P1_RISE; kind <= PD_FALL; kind++) begin
      real at;
      at = (kind == P1_RISE) ? 0 : (kind == STROBE_RISE) ? 5 : (kind == P1_FALL) ? 450
         : (kind == THERM) ? 451 : (kind == STROBE_FALL) ? 455 : (kind == PD_RISE) ? pd_rise : pd_fall;
      if (at >= 0) begin
        times[count] = at;
        kinds[count] = kind;
        times[count + 1] = at + 1;
        kinds[count + 1] = CHECK;
        count += 2;
      end
    end
    times[count] = 454;
    kinds[count] = CHECK;
    count++;

    // Order them, checks first at equal times
    for (int i = 0; i < count; i++)
      for (int j = i + 1; j < count; j++)
        if (times[j] < times[i] || (times[j] == times[i] && kinds[j] == CHECK && kinds[i] != CHECK)) begin
          real t;
          int k;
          t = times[i];
          k = kinds[i];
          times[i] = times[j];
          kinds[i] = kinds[j];
          times[j] = t;
          kinds[j] = k;
        end

    // Apply them in turn
    now = 0;
    for (int i = 0; i < count; i++) begin
      if (times[i] > now) begin
        #(times[i] - now);
        now = times[i];
      end
      case (kinds[i])
        P1_RISE: p1 = 1'b1;
        STROBE_RISE: strobe = 1'b1;
        P1_FALL: p1 = 1'b0;
        THERM: begin
          therm = word;
          dwa_en = enable;
        end
        STROBE_FALL: strobe = 1'b0;
        PD_RISE: pd = 1'b1;
        PD_FALL: pd = 1'b0;
        default: check();
      endcase
    end
    #(PERIOD - now);
  endtask

  // Power down for a cycle, then wake through the four-cycle preset
  task automatic restart();
    cycle(7'd0, 1'b1, 100, -1);
    cycle(7'd0, 1'b1, -1, 700);
    for (int i = 0; i < WAKE_CYCLES; i++) cycle(7'd0, 1'b1);
  endtask

  // PD edges for the directed run: in p1, before p1d, after the thermometer, at and after the strobe, in p2
  real pd_points[8] = '{1.0, 3.0, 200.0, 452.0, 454.5, 455.0, 460.0, 700.0};

  int seed = SEED;
  int pd_left = 0;
  int en_left = 0;
  int pd_pulses = 0;
  int off_cycles = 0;
  int bubbles = 0;

  initial begin
    // Reset the logic before the first cycle
    #10 pd = 1'b1;
    #10;

    $display("logic: every word from every pointer, DWA on and off");
    for (int pointer = 0; pointer < ELEMENTS; pointer++) begin
      for (int enable = 0; enable < 2; enable++) begin
        for (int word = 0; word < 128; word++) begin
          restart();

          // Move the pointer, apply the word, then show the new pointer with one element
          cycle(7'((1 << pointer) - 1), 1'b1);
          if (model_pointer != pointer) begin
            $display("logic: bench error, pointer %0d reached for %0d", model_pointer, pointer);
            failures++;
          end
          cycle(7'(word), 1'(enable));
          cycle(7'b0000001, 1'b1);
          cases++;
        end
      end
    end
    $display("logic: %0d cases, %0d checks, %0d failures so far", cases, checks, failures);

    // Raise PD at each point of a conversion, from every pointer
    $display("logic: PD raised in the middle of a conversion");
    foreach (pd_points[k]) begin
      real rise;
      rise = pd_points[k];
      for (int pointer = 0; pointer < ELEMENTS; pointer++) begin
        restart();
        cycle(7'((1 << pointer) - 1), 1'b1);
        cycle(7'b1111111, 1'b1, rise, -1);
        cycle(7'b0111111, 1'b1, -1, rise);
        for (int i = 0; i < WAKE_CYCLES + 2; i++) cycle(7'b0000111, 1'b1);
        cases++;
      end
    end
    $display("logic: %0d cases, %0d checks, %0d failures so far", cases, checks, failures);

    // Random run with a fixed seed
    $display("logic: %0d random cycles, seed %0d", RANDOM_CYCLES, SEED);
    restart();
    for (int n = 0; n < RANDOM_CYCLES; n++) begin
      logic [6:0] word;
      logic enable;
      real rise;
      real fall;

      rise = -1;
      fall = -1;

      // Draw power-down runs, with edges anywhere in the cycle
      if (pd_left == 0 && pd == 1'b0 && $unsigned($random(seed)) % 100 < 2) begin
        pd_left = 1 + $unsigned($random(seed)) % 3;
        rise = 1 + $unsigned($random(seed)) % 960;
        pd_pulses++;
      end else if (pd_left == 1) begin
        fall = 1 + $unsigned($random(seed)) % 960;
        pd_left = 0;
      end else if (pd_left > 1) begin
        pd_left--;
      end

      // Draw DWA_EN runs
      if (en_left == 0 && $unsigned($random(seed)) % 100 < 5) en_left = 1 + $unsigned($random(seed)) % 6;
      enable = (en_left == 0);
      if (en_left > 0) en_left--;

      // Draw a thermometer code, some with bubbles
      if ($unsigned($random(seed)) % 10 < 7) word = 7'((1 << ($unsigned($random(seed)) % 8)) - 1);
      else word = 7'($random(seed));
      if (!enable) off_cycles++;
      if (((word + 1) & word) != 0) bubbles++;
      cycle(word, enable, rise, fall);
    end
    cases += RANDOM_CYCLES;
    $display("logic: random run had %0d PD pulses, %0d cycles with DWA off, %0d words with bubbles",
             pd_pulses, off_cycles, bubbles);

    $display("logic: %0d cases, %0d checks", cases, checks);
    $display("logic failures: %0d", failures);
    $display("logic done");
    $finish;
  end

endmodule
