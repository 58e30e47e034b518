// narrow-quad PLL control
`timescale 1ns/1ps
module pll_ctrl (
  input  logic        clk100,
  input  logic        rst_n,
  input  logic        fb,
  input  logic        pe_flag,
  input  logic        vc_lo,
  input  logic        vc_hi,
  input  logic [10:0] count,
  input  logic [2:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        we,
  output logic [3:0]  band,
  output logic [1:0]  icp,
  output logic        nsel,
  output logic        cp_en,
  output logic        preset,
  output logic [1:0]  ptap,
  output logic        gate,
  output logic        clr,
  output logic        pe_clear,
  output logic        out_en,
  output logic        hold,
  output logic        dcc_en,
  output logic        lock,
  output logic        lol,
  output logic        cal_fail,
  output logic        ref_lost,
  output logic [7:0]  rdata
);

  typedef enum logic [3:0] {
    RESET, BIAS_WAIT, SEARCH, KVCO, PARK, SETTLE, LOCKED, LEAVE, FAIL
  } state_t;

  localparam logic [2:0] ADDR_CTRL   = 3'd0;
  localparam logic [2:0] ADDR_BAND   = 3'd1;
  localparam logic [2:0] ADDR_STATUS = 3'd2;
  localparam logic [2:0] ADDR_COUNT  = 3'd3;
  localparam logic [2:0] ADDR_TRIM   = 3'd4;

  localparam logic [10:0] TARGET_COUNT = 11'd768;

  localparam logic [8:0] BIAS_CYCLES    = 9'd50;
  localparam logic [8:0] GATE_OPEN      = 9'd10;
  localparam logic [8:0] GATE_CLOSE     = 9'd42;
  localparam logic [8:0] CAPTURE_TICK   = 9'd43;
  // The gain counts run twice as long, so that a count lost or gained at either
  // tap moves the trim half as far.
  localparam logic [8:0] KVCO_CLOSE     = 9'd74;
  localparam logic [8:0] KVCO_CAPTURE   = 9'd75;
  localparam logic [8:0] BLANK_CYCLES   = 9'd150;
  localparam logic [8:0] SETTLE_TIMEOUT = 9'd300;
  localparam logic [8:0] PARK_CYCLES    = 9'd10;
  localparam logic [5:0] LOCK_RUN       = 6'd32;
  localparam logic [3:0] LOSS_EVENTS    = 4'd4;
  localparam logic [4:0] REF_LOST_IDLE  = 5'd16;

  function automatic logic [10:0] distance(input logic [10:0] value);
    return (value >= TARGET_COUNT) ? value - TARGET_COUNT : TARGET_COUNT - value;
  endfunction

  // Reset synchronizers
  logic [1:0] reg_reset_sync;
  logic [1:0] seq_reset_sync;
  logic [1:0] mon_reset_sync;
  logic       reg_rst_n;
  logic       seq_rst_n;
  logic       mon_rst_n;
  logic       seq_reset;
  logic       ref_lost_d;

  always_ff @(posedge clk100 or negedge rst_n)
    if (!rst_n) reg_reset_sync <= 2'b00;
    else        reg_reset_sync <= {reg_reset_sync[0], 1'b1};
  assign reg_rst_n = reg_reset_sync[1];

  // Hold the sequencer in reset while the reference is lost, since clk100 may be stopped
  assign seq_reset = !rst_n || ref_lost_d;

  always_ff @(posedge clk100 or posedge seq_reset)
    if (seq_reset) seq_reset_sync <= 2'b00;
    else           seq_reset_sync <= {seq_reset_sync[0], 1'b1};
  assign seq_rst_n = seq_reset_sync[1];

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) mon_reset_sync <= 2'b00;
    else        mon_reset_sync <= {mon_reset_sync[0], 1'b1};
  assign mon_rst_n = mon_reset_sync[1];

  // Reference monitor
  logic       ref_toggle;
  logic       toggle_meta;
  logic       toggle_now;
  logic       toggle_seen;
  logic [4:0] idle_cycles;
  logic [4:0] idle_next;

  always_ff @(posedge clk100 or negedge reg_rst_n)
    if (!reg_rst_n) ref_toggle <= 1'b0;
    else            ref_toggle <= !ref_toggle;

  always_comb
    if (toggle_now != toggle_seen)         idle_next = 5'd0;
    else if (idle_cycles == REF_LOST_IDLE) idle_next = idle_cycles;
    else                                   idle_next = idle_cycles + 5'd1;

  always_ff @(posedge fb or negedge mon_rst_n)
    if (!mon_rst_n) begin
      toggle_meta <= 1'b0;
      toggle_now  <= 1'b0;
      toggle_seen <= 1'b0;
      idle_cycles <= 5'd0;
      ref_lost    <= 1'b0;
      ref_lost_d  <= 1'b0;
    end else begin
      toggle_meta <= ref_toggle;
      toggle_now  <= toggle_meta;
      toggle_seen <= toggle_now;
      idle_cycles <= idle_next;
      ref_lost    <= idle_next == REF_LOST_IDLE;
      ref_lost_d  <= ref_lost;
    end

  // Registers
  logic       enable;
  logic       ctrl_nsel;
  logic       band_force;
  logic       icp_force;
  logic [3:0] band_forced;
  logic [1:0] trim_forced;
  logic       restart;
  logic       seq_reset_seen;
  logic [1:0] ref_lost_sync;
  logic [7:0] count_last;
  logic       loss_of_lock;
  logic       capture;
  logic       searching;
  logic       hold_q;
  logic       lock_q;
  logic [3:0] band_next;
  logic [1:0] icp_next;
  logic       nsel_next;

  always_ff @(posedge clk100 or negedge reg_rst_n)
    if (!reg_rst_n) begin
      enable      <= 1'b1;
      ctrl_nsel   <= 1'b1;
      band_force  <= 1'b0;
      icp_force   <= 1'b0;
      dcc_en      <= 1'b1;
      band_forced <= 4'd8;
      trim_forced <= 2'd1;
      restart     <= 1'b0;
    end else begin
      restart <= 1'b0;
      if (we)
        case (addr)
          ADDR_CTRL: begin
            {dcc_en, icp_force, band_force, ctrl_nsel, enable} <= wdata[4:0];
            restart <= wdata[3:0] != {icp_force, band_force, ctrl_nsel, enable};
          end
          ADDR_BAND: begin
            band_forced <= wdata[3:0];
            restart     <= band_force;
          end
          ADDR_TRIM: begin
            trim_forced <= wdata[1:0];
            restart     <= icp_force;
          end
          default: ;
        endcase
    end

  // Set lol on loss of lock, and when clk100 returns after a lost reference
  always_ff @(posedge clk100 or negedge reg_rst_n)
    if (!reg_rst_n) begin
      seq_reset_seen <= 1'b0;
      ref_lost_sync  <= 2'b00;
      lol            <= 1'b0;
    end else begin
      seq_reset_seen <= seq_rst_n;
      ref_lost_sync  <= {ref_lost_sync[0], ref_lost};
      if (loss_of_lock || (seq_reset_seen && !seq_rst_n))
        lol <= 1'b1;
      else if (we && addr == ADDR_STATUS && wdata[1])
        lol <= 1'b0;
    end

  // Change band, trim and N only while hold is asserted, so no runt reaches the outputs.
  // These are kept through a lost reference, which resets only the sequencer.
  always_ff @(posedge clk100 or negedge reg_rst_n)
    if (!reg_rst_n) begin
      band       <= 4'd8;
      icp        <= 2'd1;
      nsel       <= 1'b1;
      count_last <= 8'd0;
    end else begin
      if (hold_q) begin
        band <= band_next;
        icp  <= icp_next;
        nsel <= nsel_next;
      end
      if (capture) count_last <= count[10:3];
    end

  always_ff @(posedge clk100 or negedge reg_rst_n)
    if (!reg_rst_n) rdata <= 8'd0;
    else
      case (addr)
        ADDR_CTRL:   rdata <= {3'd0, dcc_en, icp_force, band_force, ctrl_nsel, enable};
        ADDR_BAND:   rdata <= {4'd0, band};
        ADDR_STATUS: rdata <= {3'd0, searching, ref_lost_sync[1], cal_fail, lol, lock_q};
        ADDR_COUNT:  rdata <= count_last;
        ADDR_TRIM:   rdata <= {6'd0, icp};
        default:     rdata <= 8'd0;
      endcase

  // Sequencer
  state_t      state, state_next;
  logic [8:0]  timer, timer_next;
  logic [3:0]  trial_bit, trial_bit_next;
  logic        fifth, fifth_next;
  logic [3:0]  code, code_next;
  logic [10:0] count_below, count_below_next;
  logic [10:0] count_above, count_above_next;
  logic [10:0] count_kept, count_kept_next;
  logic [3:0]  spare_band, spare_band_next;
  logic        spare_valid, spare_valid_next;
  logic        slow_tap, slow_tap_next;
  logic [10:0] count_fast, count_fast_next;
  logic        retry_used, retry_used_next;
  logic [5:0]  clean_run, clean_run_next;
  logic [1:0]  flush, flush_next;
  logic [31:0] window;
  logic [3:0]  window_count, window_count_next;
  logic        flag_meta, flag_seen;
  logic        vc_lo_meta, vc_lo_seen;
  logic        vc_hi_meta, vc_hi_seen;
  logic        flag_event;
  logic        start_calibration;
  logic        finish_search;
  logic        finish_kvco;
  logic        settle_failed;
  logic        enter_settle;
  logic        enter_park;
  logic        enter_fail;
  logic        counting_next;
  logic        cp_en_next;
  logic        cp_en_q;
  logic        out_en_q;
  logic [11:0] slope;
  logic        slope_negative;
  logic [10:0] gain;
  logic [11:0] reach;
  logic [16:0] product;

  assign searching = state == SEARCH || state == KVCO;

  // Count pe_flag once per set, then skip the two cycles the synchronizer needs to flush
  assign flag_event        = flag_seen && flush == 2'd0;
  assign window_count_next = window_count + {3'd0, flag_event} - {3'd0, window[31]};
  assign loss_of_lock      = state == LOCKED && window_count_next >= LOSS_EVENTS;

  // The count is static two cycles after the gate closes, so it is read here
  // without a synchronizer (timing exception on count[10:0]).
  assign capture = (state == SEARCH && timer == CAPTURE_TICK) || (state == KVCO && timer == KVCO_CAPTURE);

  // Measure the gain between the taps
  assign slope          = {1'b0, count_fast} - {1'b0, count};
  assign slope_negative = slope[11];
  assign gain           = slope[10:0];
  assign reach          = {2'd0, gain[10:1]} + {4'd0, gain[10:3]};
  assign product        = {6'd0, gain} * (nsel ? 17'd26 : 17'd25);

  always_comb begin
    state_next        = state;
    timer_next        = (timer == 9'h1ff) ? timer : timer + 9'd1;
    trial_bit_next    = trial_bit;
    fifth_next        = fifth;
    code_next         = code;
    count_below_next  = count_below;
    count_above_next  = count_above;
    count_kept_next   = count_kept;
    spare_band_next   = spare_band;
    spare_valid_next  = spare_valid;
    slow_tap_next     = slow_tap;
    count_fast_next   = count_fast;
    retry_used_next   = retry_used;
    clean_run_next    = flag_event ? 6'd0 : (clean_run == LOCK_RUN) ? clean_run : clean_run + 6'd1;
    band_next         = band;
    icp_next          = icp;
    nsel_next         = nsel;
    start_calibration = 1'b0;
    finish_search     = 1'b0;
    finish_kvco       = 1'b0;
    settle_failed     = 1'b0;
    enter_settle      = 1'b0;
    enter_park        = 1'b0;
    enter_fail        = 1'b0;

    // Park, restart or step the state
    if (!enable && state != RESET && state != LEAVE && state != LOCKED) begin
      state_next = RESET;
      timer_next = 9'd0;
    end else if (restart && state != RESET && state != BIAS_WAIT && state != LEAVE && state != LOCKED) begin
      start_calibration = 1'b1;
    end else
      case (state)
        RESET:
          if (enable) begin
            state_next = BIAS_WAIT;
            timer_next = 9'd0;
          end

        BIAS_WAIT:
          if (timer == BIAS_CYCLES - 9'd1) start_calibration = 1'b1;

        SEARCH:
          if (capture) begin
            if (fifth) begin
              count_below_next = count;
              finish_search    = 1'b1;
            end else begin
              if (count <= TARGET_COUNT) begin
                code_next        = band;
                count_below_next = count;
              end else
                count_above_next = count;

              if (trial_bit != 4'b0001) begin
                trial_bit_next = trial_bit >> 1;
                band_next      = code_next | (trial_bit >> 1);
                timer_next     = 9'd0;
              end else if (code_next == 4'd0) begin
                fifth_next = 1'b1;
                band_next  = 4'd0;
                timer_next = 9'd0;
              end else
                finish_search = 1'b1;
            end
          end

        KVCO:
          if (capture) begin
            if (!slow_tap) begin
              count_fast_next = count;
              slow_tap_next   = 1'b1;
              timer_next      = 9'd0;
            end else
              finish_kvco = 1'b1;
          end

        SETTLE:
          if (timer >= BLANK_CYCLES && (vc_lo_seen || vc_hi_seen))
            settle_failed = 1'b1;
          else if (clean_run_next == LOCK_RUN) begin
            state_next = LOCKED;
            timer_next = 9'd0;
          end else if (timer == SETTLE_TIMEOUT - 9'd1)
            settle_failed = 1'b1;

        PARK:
          if (timer == PARK_CYCLES - 9'd1) enter_settle = 1'b1;

        LOCKED:
          if (loss_of_lock || restart || !enable) begin
            state_next = LEAVE;
            timer_next = 9'd0;
          end

        LEAVE:
          if (timer == 9'd1) begin
            if (enable)
              start_calibration = 1'b1;
            else begin
              state_next = RESET;
              timer_next = 9'd0;
            end
          end

        default: ;
      endcase

    // Start a calibration
    if (start_calibration) begin
      nsel_next        = ctrl_nsel;
      retry_used_next  = 1'b0;
      slow_tap_next    = 1'b0;
      fifth_next       = 1'b0;
      spare_valid_next = 1'b0;
      timer_next       = 9'd0;
      if (band_force) begin
        band_next = band_forced;
        if (icp_force) begin
          icp_next   = trim_forced;
          enter_park = 1'b1;
        end else
          state_next = KVCO;
      end else begin
        state_next     = SEARCH;
        code_next      = 4'd0;
        trial_bit_next = 4'b1000;
        band_next      = 4'b1000;
        if (icp_force) icp_next = trim_forced;
      end
    end

    // Keep the searched band nearer the target
    if (finish_search) begin
      timer_next = 9'd0;
      if (code_next == 4'd15) begin
        band_next       = code_next;
        count_kept_next = count_below_next;
      end else if (distance(count_above_next) < distance(count_below_next)) begin
        band_next        = code_next + 4'd1;
        count_kept_next  = count_above_next;
        spare_band_next  = code_next;
        spare_valid_next = 1'b1;
      end else begin
        band_next        = code_next;
        count_kept_next  = count_below_next;
        spare_band_next  = code_next + 4'd1;
        spare_valid_next = 1'b1;
      end
      if (icp_force)
        enter_park = 1'b1;
      else begin
        state_next    = KVCO;
        slow_tap_next = 1'b0;
      end
    end

    // Set the pump trim from the measured gain
    // Each threshold is the product d*N where two neighbouring codes miss
    // 85 uA*GHz/V by the same amount, one count of the gain gate being N*130.2 kHz.
    if (finish_kvco) begin
      if (slope_negative || slope == 12'd0)
        enter_fail = 1'b1;
      else if (!band_force && {1'b0, distance(count_kept)} > reach)
        enter_fail = 1'b1;
      else begin
        if (product >= 17'd747)      icp_next = 2'd0;
        else if (product >= 17'd581) icp_next = 2'd1;
        else if (product >= 17'd475) icp_next = 2'd2;
        else                         icp_next = 2'd3;
        enter_park = 1'b1;
      end
    end

    // Step one band once, then give up
    if (settle_failed) begin
      if (retry_used || band_force)
        enter_fail = 1'b1;
      else if (vc_hi_seen)
        if (band == 4'd0) enter_fail = 1'b1;
        else              band_next = band - 4'd1;
      else if (vc_lo_seen)
        if (band == 4'd15) enter_fail = 1'b1;
        else               band_next = band + 4'd1;
      else if (spare_valid)
        band_next = spare_band;
      else
        enter_fail = 1'b1;

      if (!enter_fail) begin
        enter_park      = 1'b1;
        retry_used_next = 1'b1;
      end
    end

    // Hold vctrl at vmid for 100 ns before the loop closes, since the last
    // count leaves it on a tap and a new band moves the tank
    if (enter_park) begin
      state_next = PARK;
      timer_next = 9'd0;
    end

    if (enter_fail) begin
      state_next = FAIL;
      timer_next = 9'd0;
    end

    if (enter_settle) begin
      state_next     = SETTLE;
      timer_next     = 9'd0;
      clean_run_next = 6'd0;
    end

    flush_next = (flag_event || enter_settle) ? 2'd2 : (flush != 2'd0) ? flush - 2'd1 : 2'd0;
  end

  assign counting_next = state_next == SEARCH || state_next == KVCO;
  assign cp_en_next    = state_next == SETTLE || state_next == LOCKED ||
                         (state_next == LEAVE && timer_next == 9'd0);

  always_ff @(posedge clk100 or negedge seq_rst_n)
    if (!seq_rst_n) begin
      state        <= RESET;
      timer        <= 9'd0;
      trial_bit    <= 4'b1000;
      fifth        <= 1'b0;
      code         <= 4'd0;
      count_below  <= 11'd0;
      count_above  <= 11'd0;
      count_kept   <= 11'd0;
      spare_band   <= 4'd0;
      spare_valid  <= 1'b0;
      slow_tap     <= 1'b0;
      count_fast   <= 11'd0;
      retry_used   <= 1'b0;
      clean_run    <= 6'd0;
      flush        <= 2'd0;
      window       <= 32'd0;
      window_count <= 4'd0;
      flag_meta    <= 1'b0;
      flag_seen    <= 1'b0;
      vc_lo_meta   <= 1'b0;
      vc_lo_seen   <= 1'b0;
      vc_hi_meta   <= 1'b0;
      vc_hi_seen   <= 1'b0;
      hold_q       <= 1'b1;
      preset       <= 1'b1;
      ptap         <= 2'b00;
      cp_en_q      <= 1'b0;
      out_en_q     <= 1'b0;
      lock_q       <= 1'b0;
      gate         <= 1'b0;
      clr          <= 1'b0;
      pe_clear     <= 1'b0;
      cal_fail     <= 1'b0;
    end else begin
      state        <= state_next;
      timer        <= timer_next;
      trial_bit    <= trial_bit_next;
      fifth        <= fifth_next;
      code         <= code_next;
      count_below  <= count_below_next;
      count_above  <= count_above_next;
      count_kept   <= count_kept_next;
      spare_band   <= spare_band_next;
      spare_valid  <= spare_valid_next;
      slow_tap     <= slow_tap_next;
      count_fast   <= count_fast_next;
      retry_used   <= retry_used_next;
      clean_run    <= clean_run_next;
      flush        <= flush_next;
      window       <= {window[30:0], flag_event};
      window_count <= window_count_next;
      flag_meta    <= pe_flag;
      flag_seen    <= flag_meta;
      vc_lo_meta   <= vc_lo;
      vc_lo_seen   <= vc_lo_meta;
      vc_hi_meta   <= vc_hi;
      vc_hi_seen   <= vc_hi_meta;

      // Register the outputs from the next state
      hold_q   <= !(state_next == LOCKED || (state_next == LEAVE && timer_next == 9'd0));
      out_en_q <= state_next == LOCKED && timer_next != 9'd0;
      lock_q   <= state_next == LOCKED;
      cp_en_q  <= cp_en_next;
      preset   <= !cp_en_next || (state_next == SETTLE && timer_next == 9'd0);
      ptap     <= (state_next != KVCO) ? 2'b00 : slow_tap_next ? 2'b10 : 2'b01;
      gate     <= counting_next && timer_next >= GATE_OPEN &&
                  timer_next < ((state_next == KVCO) ? KVCO_CLOSE : GATE_CLOSE);
      clr      <= counting_next && timer_next == 9'd0;
      pe_clear <= flag_event || enter_settle;
      cal_fail <= state_next == FAIL || (cal_fail && !start_calibration);
    end

  // Gate the outputs with the monitor, since clk100 may be stopped.
  // hold follows ref_lost one fb cycle after out_en falls.
  assign out_en = out_en_q && !ref_lost;
  assign cp_en  = cp_en_q && !ref_lost;
  assign lock   = lock_q && !ref_lost;
  assign hold   = hold_q || ref_lost_d;

endmodule
