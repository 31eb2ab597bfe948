// Start-up, band search, ILFD trim, lock detection and registers of the escort-lc PLL.
module escort_ctrl #(
  parameter logic signed [4:0] OFFSET_RESET = 5'sd0,    // ILFD code minus VCO code, from the bank benches
  parameter logic [3:0]        RUN_WIDTH_RESET = 4'd7   // slip-free ILFD codes around 4.0 GHz, from the ilfd bench
) (
  input  logic       ref_clk,
  input  logic       fb_clk,
  input  logic       win,
  input  logic       win_narrow,
  input  logic       rst_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic       clk_logic,
  output logic [3:0] vco_band,
  output logic [3:0] ilfd_band,
  output logic       bias_en,
  output logic       cp_en,
  output logic       lpf_hold,
  output logic       dcc_en,
  output logic       locked,
  output logic       lol,
  output logic       cal_done,
  output logic       cal_fail
);

  // SEQUENCE LENGTHS IN LOGIC CYCLES
  localparam int START_CYCLES  = 40;     // 1 us of bias and oscillator start, a quarter to spare
  localparam int BAND_SETTLE   = 2;
  localparam int COARSE_CYCLES = 32;     // 128 reference cycles
  localparam int FINE_CYCLES   = 64;     // 256 reference cycles: 15.6 MHz a count, under half the least band step (36.5 MHz)
  // The loop closes from vmid at a random phase, as after a hold, and runs clean 0.6 to 1.3 us
  // later on the fitted plants. CLEAR then waits for the clean cycles, as it does after a hold.
  localparam int CLOSE_CYCLES  = 32;     // 1 us
  // A one-code step moves the ILFD's locking phase and steps fb by up to 125 ps, and the jump of
  // the upward walk by up to 250 ps, the whole span of the run. In the loop model (model/loop.py
  // simulate, params.nominal() at 125 MHz) the error stays under 75 ps, half the narrow window,
  // from 9 reference cycles after a 125 ps step of either sign, from 12 with 0.65 of the loop
  // gain, and from 14 after a 250 ps step. SETTLE_CYCLES leaves 20.
  localparam int SETTLE_CYCLES = 8;      // code register, 20 reference cycles (loop model), flag pipeline
  localparam int TRIAL_CYCLES  = 12;     // 48 reference cycles, longer than a slow slip beat of 40
  localparam int HOLD_CYCLES   = 32;     // a trial slip moves C1 by about 0.15 V
  localparam int CLEAN_CYCLES  = 16;     // 64 reference cycles without a flag
  localparam int WAIT_LIMIT    = 255;
  localparam int WALK_LIMIT    = 6;

  // COUNT THRESHOLDS
  localparam logic [11:0] COARSE_TARGET  = 12'd128;
  localparam logic [11:0] COARSE_MISSING = 12'd64;
  localparam logic [11:0] FINE_TARGET    = 12'd256;
  localparam logic [11:0] FINE_MISSING   = 12'd128;
  localparam int          LOL_FLAGS      = 4;
  localparam logic [11:0] FB_LEAST       = 12'd3;   // of the 4 fb edges a logic cycle, one lost to sampling
  localparam int          WATCHDOG_LIMIT = 16;

  // RESET CODES
  localparam int         ILFD_FOLLOW = 8 + OFFSET_RESET;
  localparam logic [3:0] VCO_RESET   = 4'd8;
  localparam logic [3:0] ILFD_RESET  = ILFD_FOLLOW < 0 ? 4'd0 : ILFD_FOLLOW > 15 ? 4'd15 : 4'(ILFD_FOLLOW);

  // RESET SYNCHRONIZERS
  // Each domain enters reset with rst_n and leaves it on its own clock.
  logic [1:0] ref_reset_sync, logic_reset_sync, fb_reset_sync;
  logic       ref_rst_n, logic_rst_n, fb_rst_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) ref_reset_sync <= 2'b00;
    else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  always_ff @(posedge clk_logic or negedge rst_n)
    if (!rst_n) logic_reset_sync <= 2'b00;
    else        logic_reset_sync <= {logic_reset_sync[0], 1'b1};

  always_ff @(posedge fb_clk or negedge rst_n)
    if (!rst_n) fb_reset_sync <= 2'b00;
    else        fb_reset_sync <= {fb_reset_sync[0], 1'b1};

  assign ref_rst_n   = ref_reset_sync[1];
  assign logic_rst_n = logic_reset_sync[1];
  assign fb_rst_n    = fb_reset_sync[1];

  // FEEDBACK DOMAIN
  logic [11:0] fb_count, fb_gray;
  logic [2:0]  beat_sync;
  logic [4:0]  watchdog;
  logic        ref_lost, lost_toggle;
  logic        beat;

  always_ff @(posedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) begin
      fb_count <= '0;
      fb_gray  <= '0;
    end else begin
      fb_count <= fb_count + 12'd1;
      fb_gray  <= fb_count ^ (fb_count >> 1);
    end

  // A stopped reference shows as a heartbeat that no longer changes. The heartbeat
  // crosses from clk_logic through beat_sync[1:0].
  always_ff @(posedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) begin
      beat_sync   <= '0;
      watchdog    <= '0;
      ref_lost    <= 1'b0;
      lost_toggle <= 1'b0;
    end else begin
      beat_sync <= {beat_sync[1:0], beat};
      if (beat_sync[2] != beat_sync[1]) begin
        watchdog <= '0;
        ref_lost <= 1'b0;
      end else if (watchdog != 5'(WATCHDOG_LIMIT)) begin
        watchdog <= watchdog + 5'd1;
      end else if (!ref_lost) begin
        ref_lost    <= 1'b1;
        lost_toggle <= ~lost_toggle;
      end
    end

  // REFERENCE DOMAIN
  logic [1:0]  divide;
  logic        win_meta, win_flag, narrow_meta, narrow_flag;
  logic [7:0]  win_total, narrow_total;
  logic [31:0] flag_history;
  logic [5:0]  flag_window;
  logic        lol_seen, lol_snap;
  logic [7:0]  win_snap, narrow_snap;
  logic [11:0] gray_meta, gray_sync, gray_snap;

  assign clk_logic = divide[1];

  // Both flags hold for a whole reference cycle, so the two-flop synchronizers take each
  // flagged cycle exactly once. At ref/4 three flags in four would be missed.
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) {win_meta, win_flag, narrow_meta, narrow_flag} <= 4'b0000;
    else            {win_meta, win_flag, narrow_meta, narrow_flag} <= {win, win_meta, win_narrow, narrow_meta};

  // fb_gray crosses through gray_meta and gray_sync
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      divide       <= '0;
      win_total    <= '0;
      narrow_total <= '0;
      flag_history <= '0;
      flag_window  <= '0;
      gray_meta    <= '0;
      gray_sync    <= '0;
    end else begin
      divide       <= divide + 2'd1;
      win_total    <= win_total + 8'(win_flag);
      narrow_total <= narrow_total + 8'(narrow_flag);
      flag_history <= {flag_history[30:0], narrow_flag};
      flag_window  <= flag_window + 6'(narrow_flag) - 6'(flag_history[31]);
      gray_meta    <= fb_gray;
      gray_sync    <= gray_meta;
    end

  // Snapshots are taken when divide wraps, two reference cycles before clk_logic rises,
  // so the logic domain always reads settled values.
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      lol_seen    <= 1'b0;
      lol_snap    <= 1'b0;
      win_snap    <= '0;
      narrow_snap <= '0;
      gray_snap   <= '0;
    end else if (divide == 2'd3) begin
      lol_seen    <= 1'b0;
      lol_snap    <= lol_seen || flag_window >= 6'(LOL_FLAGS);
      win_snap    <= win_total;
      narrow_snap <= narrow_total;
      gray_snap   <= gray_sync;
    end else begin
      lol_seen    <= lol_seen || flag_window >= 6'(LOL_FLAGS);
    end

  // LOGIC DOMAIN INPUTS
  logic [11:0] fb_now, fb_last;
  logic [7:0]  narrow_last, miss_total;
  logic [1:0]  lost_sync;
  logic        lost_seen;

  for (genvar i = 0; i < 12; i++) begin : gray_to_binary
    assign fb_now[i] = ^(gray_snap >> i);
  end

  // lost_toggle crosses from fb_clk through lost_sync[0] and lost_sync[1]
  always_ff @(posedge clk_logic or negedge logic_rst_n)
    if (!logic_rst_n) begin
      beat        <= 1'b0;
      fb_last     <= '0;
      narrow_last <= '0;
      lost_sync   <= '0;
      lost_seen   <= 1'b0;
    end else begin
      beat        <= ~beat;
      fb_last     <= fb_now;
      narrow_last <= narrow_snap;
      lost_sync   <= {lost_sync[0], lost_toggle};
      lost_seen   <= lost_sync[1];
    end

  // A stopped fb freezes both PFD flags, because their latches are clocked by the PFD reset,
  // so only the fb count shows it. The count is sampled at reference edges, which in lock sit
  // on the fb edges, so a running fb gives 3 to 5 edges a logic cycle.
  logic fb_missing, quiet_cycle, ref_lost_event;
  assign fb_missing     = 12'(fb_now - fb_last) < FB_LEAST;
  assign quiet_cycle    = narrow_snap == narrow_last && !fb_missing;
  assign ref_lost_event = lost_sync[1] != lost_seen;

  // SEQUENCER
  typedef enum logic [3:0] {
    START, SEARCH, MEASURE, COARSE, FINE_FIRST, FINE_SECOND, SHIFT, PICK,
    CLOSE, CLEAR, TRIAL, HOLD, CENTRE, LOCK_WAIT, LOCKED, FAILED
  } state_t;

  state_t      state, resume;
  logic [7:0]  timer, wait_count;
  logic [4:0]  clean_run;
  logic [11:0] fb_mark, count, count_low, count_high, band_count;
  logic [7:0]  win_mark, narrow_mark;
  logic        fine;
  logic [1:0]  bit_index;
  logic [3:0]  best, bracket;
  logic        shifted, trimming, walk_down, rewind, jump_pending;
  logic [3:0]  start_code, walk_code, run_low, run_high, ceiling;
  logic        low_open, high_open, ceiling_open;
  logic        fail_reach, fail_fb, fail_ilfd;
  logic        locked_state, lol_state;

  // Logic cycles with a missing fb edge while the pump runs, wrapping
  always_ff @(posedge clk_logic or negedge logic_rst_n)
    if (!logic_rst_n)              miss_total <= '0;
    else if (cp_en && fb_missing) miss_total <= miss_total + 8'd1;

  // REGISTERS WRITTEN BY THE HOST
  logic              recal_enable, manual, restart;
  logic [3:0]        vco_manual, run_width;
  logic signed [4:0] offset_start;

  // BAND ARITHMETIC
  logic signed [5:0] follow_sum;
  logic [3:0]        follow_code;
  logic [11:0]       distance_low, distance_high, step_counts, reach_limit;
  logic signed [6:0] centre_sum, centre_code;
  logic [3:0]        walk_base, floor_code, next_up;
  logic [5:0]        jump_sum;
  logic signed [4:0] offset_used;

  assign follow_sum  = $signed({2'b00, vco_band}) + 6'(offset_start);
  assign follow_code = follow_sum < 0 ? 4'd0 : follow_sum > 15 ? 4'd15 : follow_sum[3:0];

  assign distance_low  = count_low  > FINE_TARGET ? count_low  - FINE_TARGET : FINE_TARGET - count_low;
  assign distance_high = count_high > FINE_TARGET ? count_high - FINE_TARGET : FINE_TARGET - count_high;
  assign step_counts   = count_low > count_high ? count_low - count_high : count_high - count_low;
  assign reach_limit   = (step_counts >> 1) + 12'd1;

  // Slip edges lie half a code beyond the run. An open end is placed at least one run width
  // from the closed one, the code nearest the middle is kept and a tie goes to the lower code.
  always_comb begin
    centre_sum = 7'(run_low) + 7'(run_high);
    if (low_open && !high_open && $signed(7'(run_high) + 7'(run_high) + 7'sd1 - 7'(run_width)) < centre_sum)
      centre_sum = 7'(run_high) + 7'(run_high) + 7'sd1 - 7'(run_width);
    if (high_open && !low_open && $signed(7'(run_low) + 7'(run_low) - 7'sd1 + 7'(run_width)) > centre_sum)
      centre_sum = 7'(run_low) + 7'(run_low) - 7'sd1 + 7'(run_width);
    centre_code = centre_sum >>> 1;
    if (centre_code < $signed(7'(run_low)))  centre_code = 7'(run_low);
    if (centre_code > $signed(7'(run_high))) centre_code = 7'(run_high);
  end

  assign offset_used = 5'(ilfd_band) - 5'(vco_band);
  assign walk_base   = rewind ? start_code : walk_code;
  assign floor_code  = start_code > 4'(WALK_LIMIT) ? start_code - 4'(WALK_LIMIT) : 4'd0;
  assign jump_sum    = 6'(run_low) + 6'(run_width);

  // The upward walk opens with a jump to two codes short of a run_width run above the low end,
  // so a run one code narrower than run_width still holds the jump's code.
  always_comb begin
    next_up = walk_base + 4'd1;
    if (jump_pending && jump_sum > 6'(walk_base) + 6'd3)
      next_up = jump_sum - 6'd2 > 6'(ceiling) ? ceiling : 4'(jump_sum - 6'd2);
  end

  always_ff @(posedge clk_logic or negedge logic_rst_n)
    if (!logic_rst_n) begin
      state        <= START;
      resume       <= START;
      timer        <= '0;
      wait_count   <= '0;
      clean_run    <= '0;
      fb_mark      <= '0;
      count        <= '0;
      count_low    <= '0;
      count_high   <= '0;
      band_count   <= '0;
      win_mark     <= '0;
      narrow_mark  <= '0;
      fine         <= 1'b0;
      bit_index    <= 2'd3;
      best         <= '0;
      bracket      <= '0;
      shifted      <= 1'b0;
      trimming     <= 1'b0;
      walk_down    <= 1'b0;
      rewind       <= 1'b0;
      jump_pending <= 1'b0;
      start_code   <= '0;
      walk_code    <= '0;
      run_low      <= '0;
      run_high     <= '0;
      ceiling      <= '0;
      low_open     <= 1'b0;
      high_open    <= 1'b0;
      ceiling_open <= 1'b0;
      fail_reach   <= 1'b0;
      fail_fb      <= 1'b0;
      fail_ilfd    <= 1'b0;
      locked_state <= 1'b0;
      lol_state    <= 1'b0;
      vco_band     <= VCO_RESET;
      ilfd_band    <= ILFD_RESET;
      bias_en      <= 1'b0;
      dcc_en       <= 1'b0;
      cp_en        <= 1'b0;
      lpf_hold     <= 1'b1;
      cal_done     <= 1'b0;
      cal_fail     <= 1'b0;
    end else begin
      timer       <= timer + 8'd1;
      clean_run   <= quiet_cycle ? (clean_run == 5'(CLEAN_CYCLES) ? clean_run : clean_run + 5'd1) : 5'd0;
      ilfd_band   <= trimming ? walk_code : follow_code;

      // loss of lock and a stopped reference
      if (ref_lost_event) begin
        lol_state    <= 1'b1;
        locked_state <= 1'b0;
      end
      if (reg_we && reg_addr == 4'h0 && reg_wdata[1])
        lol_state <= 1'b0;

      case (state)
        START: begin
          bias_en  <= 1'b1;
          dcc_en   <= 1'b1;
          lpf_hold <= 1'b1;
          cp_en    <= 1'b0;
          if (timer == 8'(START_CYCLES - 1))
            state <= SEARCH;
        end

        SEARCH: begin
          lpf_hold     <= 1'b1;
          cp_en        <= 1'b0;
          cal_done     <= 1'b0;
          cal_fail     <= 1'b0;
          fail_reach   <= 1'b0;
          fail_fb      <= 1'b0;
          fail_ilfd    <= 1'b0;
          locked_state <= 1'b0;
          trimming     <= 1'b0;
          shifted      <= 1'b0;
          best         <= '0;
          bit_index    <= 2'd3;
          timer        <= '0;
          if (manual) begin
            vco_band <= vco_manual;
            state    <= CLOSE;
          end else begin
            vco_band <= VCO_RESET;
            fine     <= 1'b0;
            resume   <= COARSE;
            state    <= MEASURE;
          end
        end

        // band settles, then fb is counted over 128 or 256 reference cycles
        MEASURE: begin
          if (timer == 8'(BAND_SETTLE - 1))
            fb_mark <= fb_now;
          if (timer == 8'(BAND_SETTLE - 1 + (fine ? FINE_CYCLES : COARSE_CYCLES))) begin
            count <= fb_now - fb_mark;
            state <= resume;
          end
        end

        // A coarse count on the target is the only ambiguous one, and it puts the band within
        // 31 MHz, so the search stops there and the fine counts take over.
        COARSE: begin
          timer <= '0;
          if (count < COARSE_MISSING) begin
            fail_fb <= 1'b1;
            state   <= FAILED;
          end else if (bit_index == 2'd0 || count == COARSE_TARGET) begin
            fine    <= 1'b1;
            resume  <= FINE_FIRST;
            state   <= MEASURE;
          end else begin
            best      <= count >= COARSE_TARGET ? vco_band : best;
            vco_band  <= (count >= COARSE_TARGET ? vco_band : best) | (4'd1 << (bit_index - 2'd1));
            bit_index <= bit_index - 2'd1;
            resume    <= COARSE;
            state     <= MEASURE;
          end
        end

        // The band tried last is counted first and kept as one end of the bracket.
        // Its count says on which side the other end lies.
        FINE_FIRST: begin
          timer <= '0;
          if ((count >= FINE_TARGET && vco_band != 4'd15) || vco_band == 4'd0) begin
            bracket   <= vco_band;
            count_low <= count;
            vco_band  <= vco_band + 4'd1;
          end else begin
            bracket    <= vco_band - 4'd1;
            count_high <= count;
            vco_band   <= vco_band - 4'd1;
          end
          if (count < FINE_MISSING) begin
            fail_fb <= 1'b1;
            state   <= FAILED;
          end else begin
            resume <= FINE_SECOND;
            state  <= MEASURE;
          end
        end

        FINE_SECOND: begin
          if (vco_band == bracket) count_low  <= count;
          else                     count_high <= count;
          fail_fb <= count < FINE_MISSING;
          if (count < FINE_MISSING) state <= FAILED;
          else                      state <= SHIFT;
        end

        // the bracket moves once if both ends lie on one side, as after a drifting count
        SHIFT: begin
          timer <= '0;
          if (!shifted && count_low < FINE_TARGET && bracket != 4'd0) begin
            shifted    <= 1'b1;
            bracket    <= bracket - 4'd1;
            count_high <= count_low;
            vco_band   <= bracket - 4'd1;
            resume     <= FINE_SECOND;
            state      <= MEASURE;
          end else if (!shifted && count_high > FINE_TARGET && bracket != 4'd14) begin
            shifted   <= 1'b1;
            bracket   <= bracket + 4'd1;
            count_low <= count_high;
            vco_band  <= bracket + 4'd2;
            resume    <= FINE_SECOND;
            state     <= MEASURE;
          end else begin
            state <= PICK;
          end
        end

        PICK: begin
          timer      <= '0;
          vco_band   <= distance_low <= distance_high ? bracket : bracket + 4'd1;
          band_count <= distance_low <= distance_high ? count_low : count_high;
          if ((distance_low <= distance_high ? distance_low : distance_high) > reach_limit) begin
            fail_reach <= 1'b1;
            state      <= FAILED;
          end else begin
            state <= CLOSE;
          end
        end

        CLOSE: begin
          lpf_hold <= 1'b0;
          cp_en    <= 1'b1;
          if (timer == 8'(CLOSE_CYCLES - 1)) begin
            wait_count <= '0;
            if (manual) resume <= LOCK_WAIT;
            else        resume <= TRIAL;
            start_code   <= follow_code;
            walk_code    <= follow_code;
            run_low      <= follow_code;
            run_high     <= follow_code;
            ceiling      <= follow_code > 4'(15 - WALK_LIMIT) ? 4'd15 : follow_code + 4'(WALK_LIMIT);
            ceiling_open <= 1'b1;
            low_open     <= 1'b0;
            high_open    <= 1'b0;
            walk_down    <= 1'b1;
            rewind       <= 1'b0;
            jump_pending <= 1'b0;
            state        <= CLEAR;
          end
        end

        // wait for 64 clean reference cycles, bounded
        CLEAR: begin
          wait_count  <= wait_count + 8'd1;
          timer       <= '0;
          win_mark    <= win_snap;
          narrow_mark <= narrow_snap;
          if (clean_run == 5'(CLEAN_CYCLES)) begin
            trimming <= trimming || resume == TRIAL;
            state    <= resume;
          end else if (wait_count == 8'(WAIT_LIMIT)) begin
            fail_ilfd <= 1'b1;
            state     <= FAILED;
          end
        end

        // Each trial sets the next code of the walk at timer zero and counts win_narrow once
        // the step in fb has settled. win or a missing fb edge ends a trial at any time,
        // because one code past the slip-free run the ILFD stops and the pump runs away. A slip
        // or a stop restores a clean code and pulls vctl back to vmid. The walk goes down one
        // code a trial, then up from the start code, opening with a jump. A jump that lands past
        // the run puts the ceiling below it, and the walk goes up again from the start code.
        TRIAL: begin
          if (timer == 8'd0) begin
            rewind       <= 1'b0;
            jump_pending <= 1'b0;
            if (walk_down && walk_base == floor_code) begin
              low_open     <= 1'b1;
              run_low      <= walk_base;
              walk_down    <= 1'b0;
              rewind       <= 1'b1;
              jump_pending <= 1'b1;
              timer        <= '0;
            end else if (!walk_down && walk_base == ceiling) begin
              high_open <= ceiling_open;
              run_high  <= walk_base;
              state     <= CENTRE;
            end else begin
              walk_code <= walk_down ? walk_base - 4'd1 : next_up;
              win_mark  <= win_snap;
            end
          end else if (win_snap != win_mark || fb_missing ||
                       (timer > 8'(SETTLE_CYCLES) && narrow_snap != narrow_mark)) begin
            walk_code <= walk_down ? run_low : run_high;
            if (walk_down) begin
              walk_down    <= 1'b0;
              jump_pending <= 1'b1;
              resume       <= TRIAL;
            end else if (walk_code != run_high + 4'd1) begin
              ceiling      <= walk_code - 4'd1;
              ceiling_open <= 1'b0;
              resume       <= TRIAL;
            end else begin
              resume <= CENTRE;
            end
            rewind   <= 1'b1;
            cp_en    <= 1'b0;
            lpf_hold <= 1'b1;
            timer    <= '0;
            state    <= HOLD;
          end else if (timer == 8'(SETTLE_CYCLES)) begin
            narrow_mark <= narrow_snap;
          end else if (timer == 8'(SETTLE_CYCLES + TRIAL_CYCLES)) begin
            if (walk_down) run_low  <= walk_code;
            else           run_high <= walk_code;
            timer <= '0;
          end
        end

        // The loop takes up again on the start code, or on the chosen code once the walk
        // is over, because the last clean code can sit within a few MHz of its window edge,
        // where the first pump kick would slip it again. The code returns halfway through the
        // hold, because an ILFD that stopped takes about 50 ns to build up again from rest
        // (code 11 at tt in a band run), and LOCK_WAIT counts a missing fb edge as loss of lock.
        HOLD: begin
          if (timer == 8'(HOLD_CYCLES / 2))
            walk_code <= resume == CENTRE ? centre_code[3:0] : start_code;
          if (timer == 8'(HOLD_CYCLES - 1)) begin
            cp_en      <= 1'b1;
            lpf_hold   <= 1'b0;
            wait_count <= '0;
            clean_run  <= '0;
            if (resume == CENTRE) state <= CENTRE;
            else                  state <= CLEAR;
          end
        end

        CENTRE: begin
          walk_code  <= centre_code[3:0];
          cal_done   <= 1'b1;
          wait_count <= '0;
          clean_run  <= '0;
          state      <= LOCK_WAIT;
        end

        LOCK_WAIT: begin
          wait_count <= wait_count + 8'd1;
          if (fb_missing)
            lol_state <= 1'b1;
          if (clean_run == 5'(CLEAN_CYCLES)) begin
            locked_state <= 1'b1;
            cal_done     <= 1'b1;
            state        <= LOCKED;
          end else if (wait_count == 8'(WAIT_LIMIT)) begin
            fail_ilfd <= 1'b1;
            state     <= FAILED;
          end
        end

        LOCKED: begin
          if (lol_snap || fb_missing || ref_lost_event) begin
            lol_state    <= 1'b1;
            locked_state <= 1'b0;
            wait_count   <= '0;
            if (recal_enable) state <= SEARCH;
            else              state <= LOCK_WAIT;
          end
        end

        FAILED: begin
          lpf_hold <= 1'b1;
          cp_en    <= 1'b0;
          cal_done <= 1'b1;
          cal_fail <= 1'b1;
        end

        default: state <= START;
      endcase

      if (restart && state != START)
        state <= SEARCH;
    end

  // REGISTER BLOCK
  always_ff @(posedge clk_logic or negedge logic_rst_n)
    if (!logic_rst_n) begin
      recal_enable <= 1'b0;
      manual       <= 1'b0;
      restart      <= 1'b0;
      vco_manual   <= 4'd8;
      offset_start <= OFFSET_RESET;
      run_width    <= RUN_WIDTH_RESET;
    end else begin
      restart <= 1'b0;
      if (reg_we)
        case (reg_addr)
          4'h1: {restart, manual, recal_enable} <= reg_wdata[2:0];
          4'h2: vco_manual   <= reg_wdata[3:0];
          4'h5: offset_start <= reg_wdata[4:0];
          4'h8: run_width    <= reg_wdata[3:0];
          default: ;
        endcase
    end

  logic [7:0] offset_read, start_read;
  assign offset_read = 8'(offset_used);
  assign start_read  = 8'(offset_start);

  always_comb
    case (reg_addr)
      4'h0: reg_rdata = {ref_lost, fail_ilfd, fail_fb, fail_reach, cal_fail, cal_done, lol, locked};
      4'h1: reg_rdata = {6'd0, manual, recal_enable};
      4'h2: reg_rdata = {4'd0, vco_band};
      4'h3: reg_rdata = {4'd0, ilfd_band};
      4'h4: reg_rdata = offset_read;
      4'h5: reg_rdata = start_read;
      4'h6: reg_rdata = 8'(band_count);
      4'h7: reg_rdata = 8'(band_count >> 8);
      4'h8: reg_rdata = {4'd0, run_width};
      4'h9: reg_rdata = {run_high, run_low};
      4'hA: reg_rdata = {6'd0, high_open, low_open};
      4'hB: reg_rdata = win_snap;
      4'hC: reg_rdata = narrow_snap;
      4'hD: reg_rdata = miss_total;
      default: reg_rdata = 8'd0;
    endcase

  // STATUS OUTPUTS
  // ref_lost comes straight from the fb domain because the logic domain stops with the reference.
  assign locked = locked_state && !ref_lost;
  assign lol    = lol_state || ref_lost;

endmodule
