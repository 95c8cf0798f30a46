module sar_ctrl (
    input  logic        clk,
    input  logic        reset,
    input  logic        start,
    input  logic        cal_enable,
    input  logic        recal,
    input  logic        tm,
    input  logic [1:0]  tm_sel,
    input  logic [3:0]  tm_inj,
    input  logic        cal_load,
    input  logic [14:0] cal_load_code,
    input  logic [2:0]  cal_load_done,
    input  logic        valid,
    input  logic        comp,
    output logic [9:0]  code,
    output logic        eoc,
    output logic        done_cal,
    output logic [4:0]  cal_code0,
    output logic [4:0]  cal_code1,
    output logic [4:0]  cal_code2,
    output logic [15:0] cal_count,
    output logic        sample,
    output logic        busy,
    output logic        cal_cycle,
    output logic [9:0]  dac_p,
    output logic [9:0]  dac_n,
    output logic [11:0] sub_p,
    output logic [11:0] sub_n,
    output logic        equalize
);

  // Flags that are set on one clock and cleared on another are kept as a
  // pair of toggles, one per clock, and read through an xor. Only one
  // toggle of a pair moves at a time, so the xor cannot glitch.
  logic start_toggle;
  logic end_toggle;
  logic refresh_rise;
  logic refresh_fall;
  logic eoc_set;
  logic eoc_clear;
  logic primed;
  logic report;
  logic counted;
  logic tally;

  // input-free calibration
  logic       free;
  logic       hold_free;
  logic       force_high;
  logic [6:0] dither;
  logic [1:0] dither_level;
  logic       unreleased;

  assign busy = start_toggle ^ end_toggle;
  assign eoc = eoc_set ^ eoc_clear;
  assign sample = !(reset || busy || (refresh_rise ^ refresh_fall));

  // The conversion that the last edge started has ended and may vote. One that overran is
  // still busy at this edge and is dropped.
  assign tally = counted && !busy;

  // calibration loops
  logic             cal_active;
  logic [1:0]       cal_weight;
  logic [2:0]       apply_sign;
  logic [2:0][3:0]  apply_mag;
  logic [2:0][4:0]  learned;
  logic             vote_hit;
  logic             vote_valid;
  logic             vote_down;

  sar_cal cal (
      .clk,
      .reset,
      .cal_enable,
      .recal,
      .tm,
      .tm_sel,
      .tm_inj,
      .cal_load,
      .cal_load_code,
      .cal_load_done,
      .conversion_end(tally),
      .vote_hit,
      .vote_valid,
      .vote_down,
      .cal_active,
      .cal_weight,
      .apply_sign,
      .apply_mag,
      .learned,
      .done_cal,
      .cal_count
  );

  assign cal_code0 = learned[0];
  assign cal_code1 = learned[1];
  assign cal_code2 = learned[2];

  // sampling edge
  // The first edge of the mode only opens the switches, so that the plates are equalized
  // before the first input-free conversion. The refresh pair keeps the switches open through
  // the mode and until the falling edge after it, so sample changes with one term at a time.
  // The plates never track in the mode, so the first conversion after it gives no eoc.
  assign hold_free = !start && cal_active;

  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      start_toggle <= 1'b0;
      refresh_rise <= 1'b0;
      eoc_clear <= 1'b0;
      counted <= 1'b0;
      primed <= 1'b0;
      report <= 1'b0;
      free <= 1'b0;
      force_high <= 1'b0;
    end else begin
      if (eoc)
        eoc_clear <= !eoc_clear;
      counted <= 1'b0;

      // a conversion still running at the edge is dropped, and the next edge converts
      if (busy) begin
        start_toggle <= !start_toggle;
      end else if (start) begin
        start_toggle <= !start_toggle;
        report <= primed;
        counted <= primed;
        primed <= 1'b1;
      end else if (free && hold_free) begin
        start_toggle <= !start_toggle;
        report <= 1'b0;
        counted <= 1'b1;
        force_high <= !force_high;
      end

      if (hold_free)
        primed <= 1'b0;
      free <= hold_free;
      refresh_rise <= (start && !free) ? refresh_fall : !refresh_fall;
    end
  end

  // refresh end, or the dither step of the mode (x^7 + x^6 + 1)
  always_ff @(negedge clk or posedge reset) begin
    if (reset) begin
      refresh_fall <= 1'b0;
      dither <= 7'd1;
      dither_level <= '0;
    end else if (free) begin
      dither <= {dither[5:0], dither[6] ^ dither[5]};
      dither_level <= dither[1:0];
    end else begin
      refresh_fall <= refresh_rise;
      dither_level <= '0;
    end
  end

  // SAR register
  logic [3:0]  position;
  logic [10:0] decisions;
  logic        pattern;
  logic [9:0]  flip_mask;
  logic        flip;
  logic        last;
  logic        clear;

  always_comb begin
    pattern = 1'b1;
    for (int j = 5; j < 10; j++)
      if (j < 32'(cal_weight) + 8 && decisions[j] == decisions[8 + 32'(cal_weight)])
        pattern = 1'b0;
    flip_mask = '0;
    for (int j = 4; j < 10; j++)
      flip_mask[j] = j <= 32'(cal_weight) + 7;
    flip = position == 4'd10 && (report || free) && cal_active && pattern;
    last = (position == 4'd10 && !flip) || position == 4'd12;
  end

  // next state of the array's bank controls
  logic [9:0]  dac_p_next;
  logic [9:0]  dac_n_next;
  logic [2:0]  own_p;
  logic [2:0]  own_n;
  logic [2:0]  own_p_next;
  logic [2:0]  own_n_next;

  // The bank that the next decision sets is kept one-hot, so comp reaches each bank
  // register through one multiplexer: comp arrives only shortly before valid.
  logic [9:0]  select;
  logic [9:0]  take;
  logic [9:0]  forced_p;
  logic [9:0]  forced_n;

  // An input-free conversion forces C16r and up from flops alone: the banks above the
  // weight stay at vref on both sides, the weight takes force_high and the banks it is
  // flipped against take the opposite. Only C8 to C1 follow comp.
  always_comb begin
    take = free ? select & 10'b0000001111 : select;
    for (int j = 0; j < 10; j++) begin
      if (j > 32'(cal_weight) + 7) begin
        forced_p[j] = 1'b0;
        forced_n[j] = 1'b0;
      end else if (j == 32'(cal_weight) + 7) begin
        forced_p[j] = force_high;
        forced_n[j] = !force_high;
      end else begin
        forced_p[j] = !force_high;
        forced_n[j] = force_high;
      end
    end
  end

  always_comb begin
    dac_p_next = dac_p;
    dac_n_next = dac_n;
    if (position == 4'd10 && flip) begin
      dac_p_next = dac_p & ~flip_mask;
      dac_n_next = dac_n & ~flip_mask;
    end else if (position == 4'd11) begin
      // The flipped banks of each side fall one calibration cycle after all of them have
      // risen, so the top plates never go below ground and the slow pull-ups have settled
      // before d12. The decision of that cycle is not used.
      dac_p_next = dac_p | (~decisions[10:1] & flip_mask);
      dac_n_next = dac_n | (decisions[10:1] & flip_mask);
    end
    for (int j = 0; j < 10; j++) begin
      if (take[j]) begin
        dac_p_next[j] = comp;
        dac_n_next[j] = !comp;
      end else if (select[j]) begin
        dac_p_next[j] = forced_p[j];
        dac_n_next[j] = forced_n[j];
      end
    end

    // a weight's sub-DAC follows its own capacitor, on the same side or, for a negative
    // code, on the other
    for (int k = 0; k < 3; k++) begin
      own_p_next[k] = apply_sign[k] ? dac_n_next[7 + k] : dac_p_next[7 + k];
      own_n_next[k] = apply_sign[k] ? dac_p_next[7 + k] : dac_n_next[7 + k];
    end
  end

  for (genvar k = 0; k < 3; k++) begin : gen_sub
    assign sub_n[4*k +: 4] = apply_mag[k] & {4{own_n[k]}};
  end

  // Until the first valid edge of a conversion, or while none runs, the select register
  // holds its cleared state.
  assign unreleased = select[9];

  // equalize is gated by the low phase of clk, so it falls at the rising edge one gate ahead
  // of busy, which comes from a flop. free only changes while clk is high. After a conversion
  // it rises from the register's clear rather than from busy, which keeps a load off busy and
  // its output timing. A conversion reaches its first valid edge long before clk falls.
  assign equalize = free && unreleased && !clk;

  // dither of 0 to 1.5 LSB: the 0.25 and 0.5 Cu bits of the C64 sub-DAC of the p side are
  // held at ground while the plates are equalized and return to vref at the first valid edge
  assign sub_p[3:0] = (apply_mag[0] & {4{own_p[0]}}) | {2'b00, dither_level & {2{unreleased}}};
  assign sub_p[7:4] = apply_mag[1] & {4{own_p[1]}};
  assign sub_p[11:8] = apply_mag[2] & {4{own_p[2]}};

  // The register is held clear whenever no conversion runs, which also
  // returns the array to vref at the end and on an overrun. The sub-DAC
  // controls are a register and one gate, so they reach the array within
  // the bit cycle's budget for the controller.
  assign clear = reset || !busy;

  always_ff @(posedge valid or posedge clear) begin
    if (clear) begin
      position <= '0;
      decisions <= '0;
      dac_p <= '0;
      dac_n <= '0;
      own_p <= '0;
      own_n <= '0;
      select <= 10'b1000000000;
      cal_cycle <= 1'b0;
    end else begin
      select <= select >> 1;
      dac_p <= dac_p_next;
      dac_n <= dac_n_next;
      own_p <= own_p_next;
      own_n <= own_n_next;
      for (int j = 0; j < 10; j++)
        if (take[j])
          decisions[j + 1] <= comp;
        else if (select[j])
          decisions[j + 1] <= forced_p[j];
      if (position < 4'd10) begin
        position <= position + 4'd1;
      end else if (position == 4'd10) begin
        decisions[0] <= comp;
        if (flip) begin
          cal_cycle <= 1'b1;
          position <= 4'd11;
        end
      end else if (position == 4'd11) begin
        position <= 4'd12;
      end
    end
  end

  // end of conversion
  // comp can only be the raw code's lowest bit, and the clipping limits never depend on that
  // bit, so comp enters the code last; half is the raw code without it, halved
  logic [9:0]  half;
  logic        below;
  logic        above;
  logic        last_decision;
  logic        weight_decision;

  always_comb begin
    half = {decisions[10:6], 4'b0} + {5'b0, decisions[5], 4'b0} + {6'b0, decisions[4:1]};
    below = half < 10'd8;
    above = half > 10'd519;
    last_decision = position == 4'd10 ? comp : decisions[0];
    weight_decision = decisions[8 + 32'(cal_weight)];
  end

  always_ff @(posedge valid or posedge reset) begin
    if (reset) begin
      end_toggle <= 1'b0;
      eoc_set <= 1'b0;
      code <= '0;
      vote_hit <= 1'b0;
      vote_valid <= 1'b0;
      vote_down <= 1'b0;
    end else if (busy && last) begin
      end_toggle <= !end_toggle;
      if (report) begin
        eoc_set <= !eoc_set;
        if (below)
          code <= '0;
        else if (above)
          code <= '1;
        else
          code <= {9'(half - 10'd8), last_decision};
      end
      if (report || free) begin
        vote_hit <= position == 4'd12;
        vote_valid <= position == 4'd12 && comp != decisions[0];
        vote_down <= decisions[0] != weight_decision;
      end
    end
  end

endmodule
