module sar_cal (
    input  logic             clk,
    input  logic             reset,
    input  logic             cal_enable,
    input  logic             recal,
    input  logic             tm,
    input  logic [1:0]       tm_sel,
    input  logic [3:0]       tm_inj,
    input  logic             cal_load,
    input  logic [14:0]      cal_load_code,
    input  logic [2:0]       cal_load_done,
    input  logic             conversion_end,
    input  logic             vote_hit,
    input  logic             vote_valid,
    input  logic             vote_down,
    output logic             cal_active,
    output logic [1:0]       cal_weight,
    output logic [2:0]       apply_sign,
    output logic [2:0][3:0]  apply_mag,
    output logic [2:0][4:0]  learned,
    output logic             done_cal,
    output logic [15:0]      cal_count
);

  localparam logic signed [9:0] BALANCE_LIMIT = 10'sd16;

  logic [2:0]  done;
  logic        enable_q;
  logic        tm_q;
  logic [1:0]  tm_sel_q;
  logic [3:0]  tm_inj_q;
  logic [1:0]  window_votes;
  logic [1:0]  window_down;
  logic        armed;
  logic        armed_down;
  logic [7:0]  dwell;
  logic        settling;
  logic        trial;
  logic signed [9:0] balance;

  function automatic logic signed [5:0] injection(input logic mode, input logic [1:0] select,
                                                   input logic [3:0] amount, input logic [1:0] weight);
    if (mode && select == weight)
      return 6'(signed'(amount));
    return 6'sd0;
  endfunction

  function automatic logic [4:0] saturate(input logic signed [5:0] value);
    if (value > 6'sd15)
      return 5'sd15;
    if (value < -6'sd15)
      return -5'sd15;
    return value[4:0];
  endfunction

  function automatic logic [4:0] step(input logic [4:0] value, input logic down);
    return saturate(6'(signed'(value)) + (down ? -6'sd1 : 6'sd1));
  endfunction

  assign done_cal   = &done;
  assign cal_active = enable_q && !done_cal;

  always_comb begin
    if (!done[0])
      cal_weight = 2'd0;
    else if (!done[1])
      cal_weight = 2'd1;
    else
      cal_weight = 2'd2;
  end

  // applied codes from the sampled test mode
  always_comb begin
    for (int k = 0; k < 3; k++) begin
      logic [4:0] applied;
      applied = saturate(6'(signed'(learned[k])) + injection(tm_q, tm_sel_q, tm_inj_q, 2'(k)) +
                         ((trial && cal_weight == 2'(k)) ? (armed_down ? 6'sd1 : -6'sd1) : 6'sd0));
      apply_sign[k] = applied[4];
      apply_mag[k] = applied[4] ? 4'(-applied) : applied[3:0];
    end
  end

  // test mode restart point
  logic       tm_changed;
  logic [2:0] injection_changed;
  logic [2:0] done_kept;

  always_comb begin
    tm_changed = {tm, tm_sel, tm_inj} != {tm_q, tm_sel_q, tm_inj_q};
    for (int k = 0; k < 3; k++)
      injection_changed[k] = injection(tm, tm_sel, tm_inj, 2'(k)) !=
                             injection(tm_q, tm_sel_q, tm_inj_q, 2'(k));
    done_kept[0] = done[0] && !injection_changed[0];
    done_kept[1] = done_kept[0] && done[1] && !injection_changed[1];
    done_kept[2] = done_kept[1] && done[2] && !injection_changed[2];
  end

  // majority of four votes
  logic [2:0] downs;
  logic       window_full;
  logic       filtered;
  logic       filtered_down;
  logic       at_rail;
  logic [7:0] dwell_here;
  logic       dwell_out;
  logic signed [9:0] balance_here;
  logic       back;
  logic       settled;

  always_comb begin
    downs = {1'b0, window_down} + {2'b0, vote_down};
    window_full = window_votes == 2'd3;
    filtered = window_full && (downs >= 3'd3 || downs <= 3'd1);
    filtered_down = downs >= 3'd3;
    at_rail = filtered_down ? learned[cal_weight] == 5'(-5'sd15) : learned[cal_weight] == 5'sd15;
    dwell_here = dwell + 8'd1;
    dwell_out = dwell == 8'hff;
    balance_here = balance + (!vote_valid ? 10'sd0 : vote_down ? 10'sd1 : -10'sd1);
    back = armed_down ? balance_here < 0 : balance_here > 0;
    settled = dwell_out || balance_here >= BALANCE_LIMIT || balance_here <= -BALANCE_LIMIT;
  end

  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      done <= '0;
      learned <= '0;
      enable_q <= 1'b0;
      tm_q <= 1'b0;
      tm_sel_q <= '0;
      tm_inj_q <= '0;
      window_votes <= '0;
      window_down <= '0;
      armed <= 1'b0;
      armed_down <= 1'b0;
      dwell <= '0;
      settling <= 1'b0;
      trial <= 1'b0;
      balance <= '0;
      cal_count <= '0;
    end else begin
      enable_q <= cal_enable;
      tm_q <= tm;
      tm_sel_q <= tm_sel;
      tm_inj_q <= tm_inj;

      if (cal_load) begin
        for (int k = 0; k < 3; k++)
          learned[k] <= saturate(6'(signed'(cal_load_code[5*k +: 5])));
        done <= cal_load_done;
        window_votes <= '0;
        window_down <= '0;
        armed <= 1'b0;
        dwell <= '0;
        settling <= 1'b0;
        trial <= 1'b0;
        balance <= '0;
        cal_count <= '0;
      end else if (recal) begin
        done <= '0;
        window_votes <= '0;
        window_down <= '0;
        armed <= 1'b0;
        dwell <= '0;
        settling <= 1'b0;
        trial <= 1'b0;
        balance <= '0;
        cal_count <= '0;
      end else if (tm_changed && done_kept != 3'b111) begin
        done <= done_kept;
        window_votes <= '0;
        window_down <= '0;
        armed <= 1'b0;
        dwell <= '0;
        settling <= 1'b0;
        trial <= 1'b0;
        balance <= '0;
        cal_count <= '0;
      end else if (conversion_end && cal_active) begin
        if (cal_count != 16'hffff)
          cal_count <= cal_count + 16'd1;

        if (vote_hit)
          dwell <= dwell_here;

        if (settling) begin
          // The two codes of the reversal take turns, one a hit, and their votes are summed
          // until the sum reaches 16 either way or 256 hits have passed. The sum follows the
          // mean of their errors, so its sign picks the code nearer the target, also where
          // noise turns the votes of a code near zero error either way.
          if (vote_hit) begin
            trial <= !trial;
            balance <= balance_here;
          end
          if (vote_hit && settled) begin
            if (back)
              learned[cal_weight] <= step(learned[cal_weight], !armed_down);
            done[cal_weight] <= 1'b1;
            armed <= 1'b0;
            settling <= 1'b0;
            trial <= 1'b0;
            balance <= '0;
            dwell <= '0;
          end
        end else begin
          if (vote_valid) begin
            window_votes <= window_votes + 2'd1;
            window_down <= window_full ? 2'd0 : downs[1:0];
          end

          if (vote_valid && filtered) begin
            dwell <= '0;

            if (at_rail) begin
              // a code on its rail that is still pushed outward ends its weight, so a weight
              // beyond the range hands over with the rail code instead of hanging
              done[cal_weight] <= 1'b1;
              armed <= 1'b0;
            end else if (!armed) begin
              armed <= 1'b1;
              armed_down <= filtered_down;
              learned[cal_weight] <= step(learned[cal_weight], filtered_down);
            end else if (filtered_down == armed_down) begin
              learned[cal_weight] <= step(learned[cal_weight], filtered_down);
            end else begin
              settling <= 1'b1;
              trial <= 1'b1;
              balance <= '0;
            end
          end else if (vote_hit && dwell_out) begin
            // A code that gets no filtered vote in 256 hits has an error below what the votes
            // resolve, and is kept. Without an input the residues sit on a comb of four dither
            // levels, so near zero error there may be no vote at all.
            done[cal_weight] <= 1'b1;
            armed <= 1'b0;
            dwell <= '0;
            window_votes <= '0;
            window_down <= '0;
          end
        end
      end
    end
  end

endmodule
