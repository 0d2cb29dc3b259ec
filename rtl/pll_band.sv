// Band search by frequency races. A race sets a band, holds the divider and accumulator in restart
// for three reference cycles, lets both run for 32, 64 or 1024 cycles, and reads the detector's
// early flag of the last edge pair: early means the oscillator beat the race's fraction. The
// binary search compares against the target less half a band step, so that it ends on the band
// nearest the target, then rechecks the boundary that an earlier bit decided and races the window
// edge when it ends on band 0 or 63. The same races measure the fixed race offset once at cold
// start and serve the gain calibration. Band codes rise as the frequency falls.

module pll_band #(
  parameter int unsigned WaitCycles = 3,
  parameter int unsigned Votes      = 7,
  parameter int unsigned PresetCycles = 12
) (
  input  logic               clk_i,
  input  logic               rst_ni,

  // requests, one cycle each
  input  logic               search_i,
  input  logic               long_i,
  input  logic               offset_i,
  input  logic               race_i,
  input  logic [28:0]        target_i,
  input  logic [23:0]        half_step_i,
  input  logic [28:0]        race_n_i,
  input  logic               race_long_i,

  input  logic               early_i,

  // race offset written for a warm start
  input  logic               offset_load_i,
  input  logic signed [23:0] offset_value_i,

  output logic [5:0]         band_o,
  output logic               restart_o,
  output logic               racing_o,
  output logic [28:0]        race_n_o,
  output logic [1:0]         vpre_o,
  output logic               done_o,
  output logic               fast_o,
  output logic               fail_o,
  output logic signed [23:0] offset_o
);

  typedef enum logic [2:0] {
    Idle, Search, Recheck, Edge, Offset, External
  } mode_e;

  typedef enum logic [1:0] {
    RaceIdle, RaceHold, RaceRun
  } race_e;

  localparam logic [1:0] Length32   = 2'd0;
  localparam logic [1:0] Length64   = 2'd1;
  localparam logic [1:0] Length1024 = 2'd2;

  localparam logic [1:0] VpreMid  = 2'd0;
  localparam logic [1:0] VpreLow  = 2'd1;
  localparam logic [1:0] VpreHigh = 2'd2;

  mode_e              mode_d, mode_q;
  race_e              race_d, race_q;
  logic [10:0]        count_d, count_q;
  logic [1:0]         length_d, length_q;
  logic [5:0]         trial_d, trial_q;
  logic [5:0]         band_d, band_q;
  logic [2:0]         bit_d, bit_q;
  logic               long_d, long_q;
  logic               up_d, up_q;
  logic [28:0]        target_d, target_q;
  logic [28:0]        race_n_d, race_n_q;
  logic [1:0]         vpre_d, vpre_q;
  logic               done_d, done_q;
  logic               fast_d, fast_q;
  logic               fail_d, fail_q;
  logic signed [23:0] offset_d, offset_q;
  logic [12:0]        sar_d, sar_q;
  logic [3:0]         offset_bit_d, offset_bit_q;
  logic               slow_wait_d, slow_wait_q;
  logic [3:0]         votes_d, votes_q;
  logic [3:0]         fasts_d, fasts_q;
  logic               restart_d, restart_q;
  logic               stopped_d, stopped_q;
  logic [5:0]         band_out_d, band_out_q;

  logic               race_end;
  logic [10:0]        race_cycles;
  logic               go;
  logic [5:0]         go_trial;
  logic [28:0]        go_n;
  logic [1:0]         go_length;
  logic [1:0]         go_vpre;
  logic signed [23:0] next_offset;
  logic [5:0]         kept;
  logic               kept_odd;
  logic [12:0]        sar_trial;

  // race fraction less the fixed offset, which scales as 32 / race length
  function automatic logic [28:0] less_offset(input logic [28:0] n, input logic signed [23:0] offset,
                                              input logic [1:0] length);
    logic signed [30:0] wide;
    wide = offset;
    if (length == Length64) wide = wide >>> 1;
    else if (length == Length1024) wide = wide >>> 5;
    return 29'($signed({2'b00, n}) - wide);
  endfunction

  function automatic logic [1:0] search_length(input logic long_search, input logic [2:0] position);
    if (long_search) return Length1024;
    return (position >= 3'd2) ? Length32 : Length64;
  endfunction

  assign race_cycles = (length_q == Length1024) ? 11'd1024 :
                       (length_q == Length64)   ? 11'd64 : 11'd32;
  assign race_end    = race_q == RaceRun && count_q == race_cycles + 11'd2;
  assign kept        = early_i ? trial_q : band_q;
  assign kept_odd    = kept[0];
  assign sar_trial   = sar_q | (13'd1 << offset_bit_q);

  always_comb begin
    mode_d       = mode_q;
    race_d       = race_q;
    count_d      = count_q;
    length_d     = length_q;
    trial_d      = trial_q;
    band_d       = band_q;
    bit_d        = bit_q;
    long_d       = long_q;
    up_d         = up_q;
    target_d     = target_q;
    race_n_d     = race_n_q;
    vpre_d       = vpre_q;
    done_d       = 1'b0;
    fast_d       = fast_q;
    fail_d       = fail_q;
    offset_d     = offset_q;
    sar_d        = sar_q;
    votes_d      = votes_q;
    fasts_d      = fasts_q;
    offset_bit_d = offset_bit_q;
    stopped_d    = stopped_q;
    slow_wait_d  = slow_wait_q;

    next_offset = '0;

    go        = 1'b0;
    go_trial  = band_q;
    go_n      = target_q;
    go_length = Length32;
    go_vpre   = VpreMid;

    // race engine
    case (race_q)
      RaceHold: begin
        count_d = count_q + 11'd1;
        if (count_q == (slow_wait_q ? 11'(PresetCycles - 1) : 11'(WaitCycles - 1))) begin
          race_d  = RaceRun;
          count_d = '0;
        end
      end
      RaceRun: begin
        count_d = count_q + 11'd1;
        if (race_end) race_d = RaceIdle;
      end
      default: ;
    endcase

    // searches
    if (search_i) begin
      mode_d   = Search;
      target_d = target_i;
      long_d   = long_i;
      band_d   = '0;
      bit_d    = 3'd5;
      fail_d   = 1'b0;
      go       = 1'b1;
      go_trial = 6'd32;
      go_n     = less_offset(target_i - {5'd0, half_step_i}, offset_q, search_length(long_i, 3'd5));
      go_length = search_length(long_i, 3'd5);
    end else if (offset_i) begin
      mode_d       = Offset;
      target_d     = target_i;
      sar_d        = '0;
      offset_bit_d = 4'd12;
      votes_d      = '0;
      fasts_d      = '0;
      go           = 1'b1;
      go_n         = target_i;
    end else if (race_i) begin
      mode_d    = External;
      go        = 1'b1;
      go_length = race_long_i ? Length1024 : Length32;
      go_n      = less_offset(race_n_i, offset_q, go_length);
    end else if (race_end) begin
      case (mode_q)
        Search: begin
          band_d = kept;
          if (bit_q != 3'd0) begin
            bit_d     = bit_q - 3'd1;
            go        = 1'b1;
            go_trial  = kept | (6'd1 << (bit_q - 3'd1));
            go_length = search_length(long_q, bit_q - 3'd1);
            go_n      = less_offset(target_q - {5'd0, half_step_i}, offset_q, go_length);
          end else if (kept_odd && kept != 6'd63) begin
            mode_d    = Recheck;
            up_d      = 1'b1;
            go        = 1'b1;
            go_trial  = kept + 6'd1;
            go_length = long_q ? Length1024 : Length64;
            go_n      = less_offset(target_q - {5'd0, half_step_i}, offset_q, go_length);
          end else if (!kept_odd && kept != 6'd0) begin
            mode_d    = Recheck;
            up_d      = 1'b0;
            go        = 1'b1;
            go_trial  = kept;
            go_length = long_q ? Length1024 : Length64;
            go_n      = less_offset(target_q - {5'd0, half_step_i}, offset_q, go_length);
          end else begin
            mode_d    = Edge;
            up_d      = kept == 6'd63;
            go        = 1'b1;
            go_trial  = kept;
            go_length = long_q ? Length1024 : Length64;
            go_vpre   = (kept == 6'd63) ? VpreLow : VpreHigh;
            go_n      = less_offset(target_q, offset_q, go_length);
          end
        end

        Recheck: begin
          if (up_q && early_i) band_d = band_q + 6'd1;
          if (!up_q && !early_i) band_d = band_q - 6'd1;
          if (band_d == 6'd63 || band_d == 6'd0) begin
            mode_d    = Edge;
            up_d      = band_d == 6'd63;
            go        = 1'b1;
            go_trial  = band_d;
            go_length = long_q ? Length1024 : Length64;
            go_vpre   = (band_d == 6'd63) ? VpreLow : VpreHigh;
            go_n      = less_offset(target_q, offset_q, go_length);
          end else begin
            mode_d = Idle;
            done_d = 1'b1;
          end
        end

        // at band 63 the oscillator must get below the target at the bottom of the window,
        // at band 0 above it at the top
        Edge: begin
          fail_d = up_q ? early_i : !early_i;
          mode_d = Idle;
          done_d = 1'b1;
        end

        Offset: begin
          votes_d = votes_q + 4'd1;
          fasts_d = fasts_q + {3'd0, early_i};
          if (votes_q == 4'(Votes - 1)) begin
            votes_d = '0;
            fasts_d = '0;
            if (32'(fasts_q) + (early_i ? 32'd1 : 32'd0) <= 32'(Votes / 2)) sar_d = sar_trial;
            if (offset_bit_q == 4'd0) begin
              mode_d   = Idle;
              done_d   = 1'b1;
              offset_d = $signed({2'b00, sar_d, 9'd0}) - 24'sd2097152;
            end else begin
              offset_bit_d = offset_bit_q - 4'd1;
            end
          end
          if (mode_d == Offset) begin
            next_offset = $signed({2'b00, sar_d | (13'd1 << offset_bit_d), 9'd0}) - 24'sd2097152;
            go          = 1'b1;
            go_n        = less_offset(target_q, next_offset, Length32);
          end
        end

        External: begin
          fast_d = early_i;
          mode_d = Idle;
          done_d = 1'b1;
        end

        default: mode_d = Idle;
      endcase
    end

    if (offset_load_i) offset_d = offset_value_i;

    // race start
    if (go) begin
      race_d    = RaceHold;
      count_d   = '0;
      trial_d   = go_trial;
      race_n_d  = go_n;
      length_d  = go_length;
      vpre_d    = go_vpre;
      stopped_d = 1'b0;
      slow_wait_d = go_vpre != VpreMid;
    end
  end

  assign restart_d  = race_d == RaceHold || stopped_d;
  assign band_out_d = (race_d != RaceIdle) ? trial_d : band_d;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      mode_q       <= Idle;
      race_q       <= RaceIdle;
      count_q      <= '0;
      length_q     <= Length32;
      trial_q      <= '0;
      band_q       <= 6'd32;
      bit_q        <= '0;
      long_q       <= 1'b0;
      up_q         <= 1'b0;
      target_q     <= '0;
      race_n_q     <= '0;
      vpre_q       <= VpreMid;
      done_q       <= 1'b0;
      fast_q       <= 1'b0;
      fail_q       <= 1'b0;
      offset_q     <= '0;
      sar_q        <= '0;
      votes_q      <= '0;
      fasts_q      <= '0;
      offset_bit_q <= '0;
      stopped_q    <= 1'b1;
      slow_wait_q  <= 1'b0;
      restart_q    <= 1'b1;
      band_out_q   <= 6'd32;
    end else begin
      mode_q       <= mode_d;
      race_q       <= race_d;
      count_q      <= count_d;
      length_q     <= length_d;
      trial_q      <= trial_d;
      band_q       <= band_d;
      bit_q        <= bit_d;
      long_q       <= long_d;
      up_q         <= up_d;
      target_q     <= target_d;
      race_n_q     <= race_n_d;
      vpre_q       <= vpre_d;
      done_q       <= done_d;
      fast_q       <= fast_d;
      fail_q       <= fail_d;
      offset_q     <= offset_d;
      sar_q        <= sar_d;
      votes_q      <= votes_d;
      fasts_q      <= fasts_d;
      offset_bit_q <= offset_bit_d;
      stopped_q    <= stopped_d;
      slow_wait_q  <= slow_wait_d;
      restart_q    <= restart_d;
      band_out_q   <= band_out_d;
    end
  end

  assign band_o    = band_out_q;
  assign restart_o = restart_q;
  assign racing_o  = race_q != RaceIdle;
  assign race_n_o  = race_n_q;
  assign vpre_o    = (race_q != RaceIdle && mode_q == Edge) ? vpre_q : VpreMid;
  assign done_o    = done_q;
  assign fast_o    = fast_q;
  assign fail_o    = fail_q;
  assign offset_o  = offset_q;

endmodule
