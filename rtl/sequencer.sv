module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       row,
    input  logic       force_conv,
    input  logic       q,
    input  logic       rise,
    input  logic       fall,
    output logic       shr,
    output logic       shs,
    output logic       det_en_r,
    output logic       det_en_s,
    output logic       az,
    output logic       thp,
    output logic       thn,
    output logic       sr,
    output logic       sf,
    output logic       pd_n,
    output logic       run,
    output logic       rst,
    output logic [9:0] code,
    output logic       valid,
    output logic       repeat_flag
);

  localparam int unsigned ROW_CYCLES    = 120;
  localparam int unsigned IDLE          = 127;
  localparam int unsigned DECIDE        = 12;
  localparam int unsigned FIRST_COUNTED = 21;
  localparam int unsigned LAST_COUNTED  = 116;
  localparam int unsigned DONE          = 117;
  localparam int unsigned REPEAT_LIMIT  = 15;
  localparam int unsigned HOLD_CYCLES   = 1800;

  // scale = 117/256 and offset put the ideal loop's +/-0.6 V on codes 1 to 1023
  localparam int unsigned SCALE         = 117;
  localparam int signed   OFFSET        = 551;

  logic [6:0]  cycle;
  logic [6:0]  cycle_next;
  logic        event_now;
  logic        first_row;
  logic [3:0]  repeats;
  logic [10:0] since_zero;
  logic        rise_seen;
  logic        converting;
  logic        sample_window;
  logic        zero_window;
  logic        enable_r;
  logic        enable_s;
  logic        half_rise;
  logic        half_fall;
  logic        half_decide;
  logic        clock_enable;
  logic [6:0]  ones;
  logic [12:0] twice;

  assign event_now = rise_seen | fall | force_conv | first_row
                   | (repeats == 4'(REPEAT_LIMIT)) | (since_zero >= 11'(HOLD_CYCLES));
  assign cycle_next = row ? 7'd0
                    : (cycle == 7'(IDLE) || cycle == 7'(ROW_CYCLES - 1)) ? 7'(IDLE)
                    : cycle + 7'd1;

  function automatic logic [9:0] scaled(input logic [12:0] total);
    int signed value;
    value = int'((32'(total) * SCALE) >> 8) - OFFSET;
    if (value < 0)
      return 10'd0;
    else if (value > 1023)
      return 10'd1023;
    else
      return 10'(value);
  endfunction

  // row timing, rising edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle         <= 7'(IDLE);
      first_row     <= 1'b1;
      repeats       <= '0;
      since_zero    <= '0;
      rise_seen     <= 1'b0;
      converting    <= 1'b0;
      rst           <= 1'b0;
      shr           <= 1'b0;
      sample_window <= 1'b0;
      zero_window   <= 1'b0;
      enable_r      <= 1'b0;
      enable_s      <= 1'b0;
      thp           <= 1'b0;
      thn           <= 1'b0;
      repeat_flag   <= 1'b0;
      code          <= '0;
      valid         <= 1'b0;
    end else begin
      cycle         <= cycle_next;
      shr           <= cycle_next <= 7'd3;
      sample_window <= cycle_next >= 7'd6 && cycle_next <= 7'(DECIDE);
      thp           <= cycle_next == 7'd10;
      thn           <= cycle_next == 7'd11;
      // after reset the detector's copy of hr starts from 0 V and draws on the column line, so the
      // first row copies a cycle early and leaves the line cycle 3 to recover before shr opens
      enable_r      <= cycle_next == (first_row ? 7'd2 : 7'd3) || cycle_next == 7'd10 || cycle_next == 7'd11;
      enable_s      <= cycle_next == 7'd9 || cycle_next == 7'd10 || cycle_next == 7'd11;
      zero_window   <= 1'b0;
      valid         <= 1'b0;

      if (cycle == 7'd10)
        rise_seen <= rise;

      if (since_zero != 11'h7ff)
        since_zero <= since_zero + 11'd1;

      if (cycle_next == 7'(DECIDE)) begin
        converting  <= event_now;
        rst         <= event_now;
        zero_window <= event_now;
        enable_r    <= event_now;
        enable_s    <= event_now;
        repeat_flag <= !event_now;
        if (event_now) begin
          first_row  <= 1'b0;
          repeats    <= '0;
          since_zero <= '0;
        end else begin
          repeats <= repeats + 4'd1;
        end
      end

      if (cycle_next == 7'(FIRST_COUNTED))
        rst <= 1'b0;

      if (cycle_next == 7'(DONE) || cycle_next == 7'd0) begin
        if (converting) begin
          code  <= scaled(twice);
          valid <= 1'b1;
        end
        converting <= 1'b0;
        rst        <= 1'b0;
      end
    end
  end

  // half-cycle marks, falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      half_rise   <= 1'b0;
      half_fall   <= 1'b0;
      half_decide <= 1'b0;
    end else begin
      half_rise   <= cycle == 7'd10;
      half_fall   <= cycle == 7'd11;
      half_decide <= cycle == 7'(DECIDE);
    end
  end

  // phase clock enable, changes only while clk is low so the phase generator's gate never cuts a pulse
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      clock_enable <= 1'b0;
    else
      clock_enable <= converting;
  end

  // modulator count, falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ones  <= '0;
      twice <= '0;
    end else if (cycle == 7'(DECIDE)) begin
      ones  <= '0;
      twice <= '0;
    end else if (converting && cycle >= 7'(FIRST_COUNTED) && cycle <= 7'(LAST_COUNTED)) begin
      ones  <= ones + 7'(q);
      twice <= twice + 13'(ones) + 13'(q);
    end
  end

  // each strobe is a rising-edge window cut at the falling edge
  assign sr       = thp & half_rise;
  assign sf       = thn & half_fall;
  assign az       = zero_window & !half_decide;
  assign shs      = sample_window & !half_decide;
  assign det_en_r = enable_r & !half_decide;
  assign det_en_s = enable_s & !half_decide;
  assign pd_n     = converting;
  assign run      = clock_enable;

endmodule
