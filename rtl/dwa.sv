// DWA element selection

module dwa (
  input  logic       p1,
  input  logic       pd,
  input  logic       dwa_en,
  input  logic [6:0] therm,
  output logic [6:0] sel,
  output logic [2:0] d,
  output logic       preset,
  output logic       preset_n
);

  logic [2:0] pointer;
  logic [2:0] start;
  logic [2:0] count;
  logic [3:0] sum;
  logic [2:0] wake;

  // Count ones
  always_comb begin
    count = 3'd0;
    for (int i = 0; i < 7; i++) begin
      count = count + {2'b00, therm[i]};
    end
  end

  assign d = count;

  // Select k elements from the pointer on
  assign start = dwa_en ? pointer : 3'd0;

  always_comb begin
    for (int i = 0; i < 7; i++) begin
      logic [3:0] offset;
      offset = (i >= start) ? 4'(i - start) : 4'(i + 7 - start);
      sel[i] = offset < {1'b0, count};
    end
  end

  // Advance the pointer modulo 7
  assign sum = {1'b0, pointer} + {1'b0, count};

  always_ff @(posedge p1 or posedge pd) begin
    if (pd) begin
      pointer <= 3'd0;
    end else if (!dwa_en) begin
      pointer <= 3'd0;
    end else begin
      pointer <= (sum >= 4'd7) ? 3'(sum - 4'd7) : sum[2:0];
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
