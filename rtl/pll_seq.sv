// Start-up and hop sequencer. A cold start presets the loop, searches the band with 1024-cycle
// races, closes the loop and waits for lock, then measures the race offset with the pump held
// off and calibrates the oscillator gain in three segments before it hops to the channel and
// enables LMS. A hop presets the loop, searches with 32 and 64-cycle races and closes the loop.
// Loss of lock starts a new search when auto-relock is set. A band failure stops the sequence
// until the next channel write. A warm start skips the calibration and goes straight to a hop
// with the race offset, oscillator gains and DTC gain that were written to the registers.

module pll_seq #(
  parameter int unsigned PresetCycles = 12,
  parameter int unsigned HopCycles    = 12,
  parameter logic [28:0] SegmentLow   = 29'd483183821,  // 28.8, 3.60 GHz
  parameter logic [28:0] SegmentMid   = 29'd495262501,  // 29.52, 3.69 GHz
  parameter logic [28:0] SegmentHigh  = 29'd507343503   // 30.24, 3.78 GHz
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        enable_i,
  input  logic        autorelock_i,
  input  logic        warm_i,
  input  logic [28:0] channel_i,
  input  logic        channel_write_i,

  // band search
  output logic        search_o,
  output logic        search_long_o,
  output logic        offset_o,
  output logic [28:0] target_o,
  input  logic        band_done_i,
  input  logic        band_fail_i,

  // gain calibration
  output logic        gain_clear_o,
  output logic        gain_start_o,
  output logic [1:0]  gain_segment_o,
  output logic        gain_calc_o,
  input  logic        gain_done_i,
  input  logic        gain_fail_i,
  input  logic [1:0]  gain_vpre_i,
  input  logic [4:0]  icp_i,

  // LMS
  output logic        lms_load_o,
  output logic        lms_scale_o,
  output logic        lms_run_o,
  output logic [12:0] n_old_o,
  input  logic        lms_fail_i,

  // lock
  output logic        lock_enable_o,
  input  logic        lock_i,
  input  logic        slip_i,

  // loop
  output logic        preset_o,
  output logic [1:0]  vpre_o,
  output logic [4:0]  icp_o,
  output logic        band_fail_o,
  output logic        cal_fail_o,
  output logic [3:0]  state_o
);

  typedef enum logic [3:0] {
    Idle, Preset, Search, Close, Offset, CalPreset, CalSearch, CalMeasure, Hop, Run, Fail
  } state_e;

  state_e      state_d, state_q;
  logic [4:0]  count_d, count_q;
  logic        cold_d, cold_q;
  logic        first_d, first_q;
  logic        pending_d, pending_q;
  logic [1:0]  segment_d, segment_q;
  logic [28:0] target_d, target_q;
  logic [12:0] n_old_d, n_old_q;
  logic        band_fail_d, band_fail_q;
  logic        preset_d, preset_q;
  logic [1:0]  vpre_d, vpre_q;
  logic [4:0]  icp_d, icp_q;
  logic [28:0] segment_target;
  logic [12:0] channel_top;

  assign segment_target = (segment_q == 2'd0) ? SegmentLow :
                          (segment_q == 2'd1) ? SegmentMid : SegmentHigh;
  assign channel_top    = channel_i[28:16];

  always_comb begin
    state_d     = state_q;
    count_d     = count_q;
    cold_d      = cold_q;
    first_d     = first_q;
    pending_d   = pending_q;
    segment_d   = segment_q;
    target_d    = target_q;
    n_old_d     = n_old_q;
    band_fail_d = band_fail_q;

    search_o      = 1'b0;
    offset_o      = 1'b0;
    gain_clear_o  = 1'b0;
    gain_start_o  = 1'b0;
    gain_calc_o   = 1'b0;
    lms_load_o    = 1'b0;
    lms_scale_o   = 1'b0;

    if (!enable_i) begin
      state_d = Idle;
    end else begin
      case (state_q)
        Idle: begin
          lms_load_o  = 1'b1;
          pending_d   = 1'b0;
          band_fail_d = 1'b0;
          target_d    = channel_i;
          count_d     = '0;
          if (warm_i) begin
            cold_d  = 1'b0;
            first_d = 1'b0;
            n_old_d = channel_top;
            state_d = Hop;
          end else begin
            gain_clear_o = 1'b1;
            cold_d       = 1'b1;
            first_d      = 1'b1;
            state_d      = Preset;
          end
        end

        Preset, CalPreset: begin
          count_d = count_q + 5'd1;
          if (count_q == 5'(PresetCycles - 1)) begin
            search_o = 1'b1;
            if (state_q == Preset) state_d = Search;
            else state_d = CalSearch;
          end
        end

        Search: begin
          if (band_done_i) begin
            first_d = 1'b0;
            if (band_fail_i) begin
              band_fail_d = 1'b1;
              state_d     = Fail;
            end else if (pending_q) begin
              state_d = Hop;
              count_d = '0;
            end else begin
              state_d = Close;
            end
          end
        end

        Close: begin
          if (lock_i && cold_q) begin
            offset_o = 1'b1;
            state_d  = Offset;
          end else if (lock_i) begin
            state_d = Run;
          end
        end

        Offset: begin
          if (band_done_i) begin
            segment_d = 2'd0;
            target_d  = SegmentLow;
            count_d   = '0;
            state_d   = CalPreset;
          end
        end

        CalSearch: begin
          if (band_done_i) begin
            if (band_fail_i) begin
              band_fail_d = 1'b1;
              state_d     = Fail;
            end else begin
              gain_start_o = 1'b1;
              state_d      = CalMeasure;
            end
          end
        end

        CalMeasure: begin
          if (gain_done_i) begin
            count_d = '0;
            if (segment_q == 2'd2) begin
              cold_d  = 1'b0;
              n_old_d = channel_top;
              state_d = Hop;
            end else begin
              segment_d = segment_q + 2'd1;
              target_d  = (segment_q == 2'd0) ? SegmentMid : SegmentHigh;
              state_d   = CalPreset;
            end
          end
        end

        // pump code and DTC gain for the new channel, then a search
        Hop: begin
          count_d = count_q + 5'd1;
          if (count_q == 5'd0) begin
            gain_calc_o = 1'b1;
            if (n_old_q != channel_top) lms_scale_o = 1'b1;
            n_old_d   = channel_top;
            pending_d = 1'b0;
          end
          if (count_q == 5'(HopCycles - 1)) begin
            target_d = channel_i;
            count_d  = '0;
            state_d  = Preset;
          end
        end

        Run: begin
          if (slip_i) begin
            count_d  = '0;
            target_d = channel_i;
            if (autorelock_i) state_d = Preset;
            else state_d = Close;
          end
        end

        Fail: ;

        default: state_d = Idle;
      endcase

      // channel writes
      if (channel_write_i) begin
        case (state_q)
          Close, Run: begin
            if (!cold_q) begin
              state_d = Hop;
              count_d = '0;
            end
          end
          Preset, Search: if (!cold_q) pending_d = 1'b1;
          Fail: begin
            band_fail_d = 1'b0;
            count_d     = '0;
            if (cold_q) state_d = Idle;
            else state_d = Hop;
          end
          default: ;
        endcase
      end
    end
  end

  // loop controls, registered
  always_comb begin
    preset_d = 1'b1;
    vpre_d   = 2'd0;
    icp_d    = icp_i;
    case (state_d)
      Close, Run: preset_d = 1'b0;
      Offset: begin
        preset_d = 1'b0;
        icp_d    = '0;
      end
      CalMeasure: vpre_d = gain_vpre_i;
      default: ;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q     <= Idle;
      count_q     <= '0;
      cold_q      <= 1'b1;
      first_q     <= 1'b1;
      pending_q   <= 1'b0;
      segment_q   <= '0;
      target_q    <= '0;
      n_old_q     <= '0;
      band_fail_q <= 1'b0;
      preset_q    <= 1'b1;
      vpre_q      <= '0;
      icp_q       <= 5'd16;
    end else begin
      state_q     <= state_d;
      count_q     <= count_d;
      cold_q      <= cold_d;
      first_q     <= first_d;
      pending_q   <= pending_d;
      segment_q   <= segment_d;
      target_q    <= target_d;
      n_old_q     <= n_old_d;
      band_fail_q <= band_fail_d;
      preset_q    <= preset_d;
      vpre_q      <= vpre_d;
      icp_q       <= icp_d;
    end
  end

  assign search_long_o  = first_q;
  assign target_o       = (state_q == Close) ? channel_i : target_q;
  assign gain_segment_o = segment_q;
  assign lms_run_o      = state_q == Run;
  assign n_old_o        = n_old_q;
  assign lock_enable_o  = state_q == Close || state_q == Run;
  assign preset_o       = preset_q;
  assign vpre_o         = vpre_q;
  assign icp_o          = icp_q;
  assign band_fail_o    = band_fail_q;
  assign cal_fail_o     = gain_fail_i | lms_fail_i;
  assign state_o        = state_q;

endmodule
