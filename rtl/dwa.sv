// DWA element selection

module dwa (
  input  logic       p1,
  input  logic       strobe,
  input  logic       pd,
  input  logic       dwa_en,
  input  logic [6:0] therm,
  output logic [6:0] sel,
  output logic [2:0] d,
  output logic [6:0] held,
  output logic       preset,
  output logic       preset_n
);

  logic [2:0] pointer;
  logic [2:0] start;
  logic [2:0] count;
  logic [3:0] sum;
  logic [6:0] window;
  logic [2:0] wake;

  // Count ones, bubbles included
  always_comb begin
    count = 3'd0;
    for (int i = 0; i < 7; i++) begin
      count = count + {2'b00, therm[i]};
    end
  end

  // Select k elements from the pointer on, modulo 7
  assign start = dwa_en ? pointer : 3'd0;

  always_comb begin
    for (int i = 0; i < 7; i++) begin
      logic [3:0] offset;
      offset = (i >= start) ? 4'(i - start) : 4'(i + 7 - start);
      window[i] = offset < {1'b0, count};
    end
  end

  assign sum = {1'b0, start} + {1'b0, count};

  // Register the decision on the fall of the strobe
  // Every output that reaches the DAC changes on this edge alone, so a burst of comparator
  // edges before it can make no output event.
  always_ff @(negedge strobe or posedge pd) begin
    if (pd) begin
      held <= 7'd0;
      d <= 3'd0;
      sel <= 7'd0;
      pointer <= 3'd0;
    end else begin
      held <= therm;
      d <= count;
      sel <= window;
      pointer <= dwa_en ? ((sum >= 4'd7) ? 3'(sum - 4'd7) : sum[2:0]) : 3'd0;
    end
  end

  // Hold the wake preset for four p1 rises
  always_ff @(posedge p1 or posedge pd) begin
    if (pd) begin
      wake <= 3'd0;
    end else if (wake != 3'd4) begin
      wake <= wake + 3'd1;
    end
  end

  assign preset = pd || (wake != 3'd4);
  assign preset_n = !preset;

endmodule
