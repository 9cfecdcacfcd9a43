`timescale 1ns / 1ps

module controller (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] word,
    input  logic       late,
    input  logic       missing,
    output logic       clear_missing,
    output logic       start,
    output logic [2:0] band,
    output logic [3:0] icode,
    output logic [1:0] wsel,
    output logic       lock,
    output logic       lost,
    output logic       calib_fail,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       write,
    output logic [7:0] rdata
);

`include "trim.svh"

  // word[7] is ck045 and word[0] is ck360
  localparam logic [7:0] LOCKED_WORD = 8'b0000_1111;
  localparam logic [7:0] SHORT_WORD = 8'b0000_0000;

  localparam logic [1:0] WSEL_NONE = 2'd0;
  localparam logic [1:0] WSEL_PLUS = 2'd1;
  localparam logic [1:0] WSEL_MINUS = 2'd2;

  localparam int PRESET_CYCLES = 4;
  localparam int BAND_CYCLES = 8;
  localparam int BAND_SETTLE = 4;
  localparam int BAND_VOTES = 2;
  localparam int RELEASE_CYCLES = 256;
  localparam int CONFIRM_PAIRS = 16;
  localparam int INSIDE_PAIRS = 14;
  localparam int CONFIRM_WORDS = 16;
  localparam int LOST_WORDS = 4;
  localparam int LOST_PAIRS = 32;

  localparam logic [3:0] ADDR_CONTROL = 4'd0;
  localparam logic [3:0] ADDR_BAND = 4'd1;
  localparam logic [3:0] ADDR_ICODE = 4'd2;
  localparam logic [3:0] ADDR_STATUS = 4'd3;
  localparam logic [3:0] ADDR_WORD = 4'd4;
  localparam logic [3:0] ADDR_TRIM = 4'd5;

  typedef enum logic [2:0] {
    IDLE,
    PRESET,
    SEARCH,
    TRIM,
    RELEASE,
    MONITOR,
    ACKNOWLEDGE
  } state_t;

  state_t      state;
  logic [8:0]  timer;
  logic [2:0]  late_votes;
  logic [2:0]  band_q;
  logic [3:0]  icode_q;
  logic [1:0]  wsel_q;
  logic        start_q;
  logic        lock_q;
  logic        lost_q;
  logic        fail_q;
  logic        clear_q;
  logic        relock;
  logic        late_plus;
  logic [15:0] pairs;
  logic [4:0]  inside_count;
  logic [4:0]  pair_count;
  logic [4:0]  word_run;
  logic [5:0]  outside_run;
  logic [2:0]  wrong_run;

  logic        enable_q;
  logic        auto_relock_q;
  logic        force_band_q;
  logic        force_icode_q;
  logic [2:0]  band_override;
  logic [3:0]  icode_override;
  logic [3:0]  trim_q [0:7];
  logic [7:0]  word_q;

  logic        missing_meta;
  logic        missing_sync;
  logic        missing_seen;
  logic        missing_held;

  // missing synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      missing_meta <= 1'b0;
      missing_sync <= 1'b0;
      missing_seen <= 1'b0;
    end else begin
      missing_meta <= missing;
      missing_sync <= missing_meta;
      missing_seen <= missing_sync;
    end
  end

  wire missing_event = missing_sync && !missing_seen;

  // a register write on the edge of the event delays its acknowledge, so the event is held until clear is sent
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) missing_held <= 1'b0;
    else missing_held <= missing_event || (missing_held && state != ACKNOWLEDGE);
  end

  wire missing_pending = (missing_event || missing_held) && state != ACKNOWLEDGE;

  // register writes
  wire control_write = write && addr == ADDR_CONTROL;
  wire disable_write = control_write && !wdata[0];
  wire start_write = control_write && wdata[0] && (wdata[4] || !enable_q);
  wire lost_write = write && addr == ADDR_STATUS && wdata[1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable_q <= 1'b1;
      auto_relock_q <= 1'b1;
      force_band_q <= 1'b0;
      force_icode_q <= 1'b0;
      band_override <= 3'd0;
      icode_override <= 4'd0;
      for (int b = 0; b < 8; b++) trim_q[b] <= TRIM_RESET[b];
    end else if (write) begin
      case (addr)
        ADDR_CONTROL: {force_icode_q, force_band_q, auto_relock_q, enable_q} <= wdata[3:0];
        ADDR_BAND: band_override <= wdata[2:0];
        ADDR_ICODE: icode_override <= wdata[3:0];
        default:
          if (addr >= ADDR_TRIM && addr < ADDR_TRIM + 4'd8) trim_q[3'(addr - ADDR_TRIM)] <= wdata[3:0];
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) word_q <= 8'd0;
    else word_q <= word;
  end

  // window pairs and word runs
  // late retimed at the falling edge is the first result of the wsel driven at the rising edge before it, so
  // wsel must reach the arbiter within one reference period; each result is judged one cycle after its wsel
  wire word_ok = word == LOCKED_WORD;
  wire pair_done = wsel_q == WSEL_MINUS;
  wire pair_inside = !late_plus && late;
  wire band_late = late && word != SHORT_WORD;

  logic [15:0] pairs_next;
  logic [4:0]  inside_count_next;
  logic [4:0]  pair_count_next;
  logic [4:0]  word_run_next;
  logic [5:0]  outside_run_next;
  logic [2:0]  wrong_run_next;
  logic [2:0]  votes_next;
  logic        confirmed;
  logic        lost_now;

  always_comb begin
    pairs_next = pair_done ? {pairs[14:0], pair_inside} : pairs;
    // a running count of the ones in pairs keeps the late input off a 16-bit sum
    inside_count_next = pair_done ? inside_count + 5'(pair_inside) - 5'(pairs[15]) : inside_count;
    pair_count_next = pair_done && pair_count != 5'(CONFIRM_PAIRS) ? pair_count + 5'd1 : pair_count;
    word_run_next = !word_ok ? 5'd0 : word_run == 5'(CONFIRM_WORDS) ? word_run : word_run + 5'd1;
    confirmed = pair_count_next == 5'(CONFIRM_PAIRS) && inside_count_next >= 5'(INSIDE_PAIRS)
        && word_run_next == 5'(CONFIRM_WORDS);

    outside_run_next = !pair_done ? outside_run : pair_inside ? 6'd0 : outside_run + 6'd1;
    wrong_run_next = word_ok ? 3'd0 : wrong_run + 3'd1;
    lost_now = wrong_run_next == 3'(LOST_WORDS) || outside_run_next == 6'(LOST_PAIRS);

    votes_next = 32'(timer) >= BAND_SETTLE ? late_votes + 3'(band_late) : late_votes;
  end

  // sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= PRESET;
      timer <= '0;
      late_votes <= '0;
      band_q <= 3'd0;
      icode_q <= TRIM_RESET[0];
      wsel_q <= WSEL_NONE;
      start_q <= 1'b0;
      lock_q <= 1'b0;
      lost_q <= 1'b0;
      fail_q <= 1'b0;
      clear_q <= 1'b0;
      relock <= 1'b0;
      late_plus <= 1'b0;
      pairs <= '0;
      inside_count <= '0;
      pair_count <= '0;
      word_run <= '0;
      outside_run <= '0;
      wrong_run <= '0;
    end else begin
      clear_q <= state == ACKNOWLEDGE;
      if (lost_write) lost_q <= 1'b0;
      // lost follows the state at the event, so a write on that edge can't hide a lost lock
      if (missing_event && state == MONITOR) lost_q <= 1'b1;

      if (!pair_done) late_plus <= late;

      if (disable_write) begin
        state <= IDLE;
        start_q <= 1'b0;
        lock_q <= 1'b0;
        wsel_q <= WSEL_NONE;
      end else if (start_write) begin
        state <= PRESET;
        timer <= '0;
        start_q <= 1'b0;
        lock_q <= 1'b0;
        fail_q <= 1'b0;
        band_q <= 3'd0;
        wsel_q <= WSEL_MINUS;
      end else if (missing_pending) begin
        // the reference stopped, so vctrl may have drifted: clear the monitor
        state <= ACKNOWLEDGE;
        start_q <= 1'b0;
        lock_q <= 1'b0;
        relock <= state == MONITOR ? auto_relock_q : state != IDLE;
      end else begin
        case (state)
          IDLE: begin
            start_q <= 1'b0;
            lock_q <= 1'b0;
            wsel_q <= WSEL_NONE;
          end

          PRESET: begin
            start_q <= 1'b0;
            lock_q <= 1'b0;
            fail_q <= 1'b0;
            wsel_q <= WSEL_MINUS;
            timer <= timer + 9'd1;
            if (timer == 9'(PRESET_CYCLES - 1)) begin
              timer <= '0;
              late_votes <= '0;
              if (force_band_q) begin
                band_q <= band_override;
                state <= TRIM;
              end else begin
                band_q <= 3'd0;
                state <= SEARCH;
              end
            end
          end

          SEARCH: begin
            timer <= timer + 9'd1;
            late_votes <= votes_next;
            if (timer == 9'(BAND_CYCLES - 1)) begin
              timer <= '0;
              late_votes <= '0;
              if (votes_next >= 3'(BAND_VOTES)) begin
                if (band_q == 3'd0) begin
                  fail_q <= 1'b1;
                  state <= IDLE;
                end else begin
                  band_q <= band_q - 3'd1;
                  state <= TRIM;
                end
              end else if (band_q == 3'd7) begin
                state <= TRIM;
              end else begin
                band_q <= band_q + 3'd1;
              end
            end
          end

          TRIM: begin
            icode_q <= force_icode_q ? icode_override : trim_q[band_q];
            start_q <= 1'b1;
            wsel_q <= WSEL_PLUS;
            timer <= '0;
            pairs <= '0;
            inside_count <= '0;
            pair_count <= '0;
            word_run <= '0;
            state <= RELEASE;
          end

          RELEASE: begin
            wsel_q <= pair_done ? WSEL_PLUS : WSEL_MINUS;
            pairs <= pairs_next;
            inside_count <= inside_count_next;
            pair_count <= pair_count_next;
            word_run <= word_run_next;
            timer <= timer + 9'd1;
            if (confirmed) begin
              lock_q <= 1'b1;
              outside_run <= '0;
              wrong_run <= '0;
              state <= MONITOR;
            end else if (timer == 9'(RELEASE_CYCLES - 1)) begin
              fail_q <= 1'b1;
              start_q <= 1'b0;
              state <= IDLE;
            end
          end

          MONITOR: begin
            wsel_q <= pair_done ? WSEL_PLUS : WSEL_MINUS;
            outside_run <= outside_run_next;
            wrong_run <= wrong_run_next;
            if (lost_now) begin
              lost_q <= 1'b1;
              lock_q <= 1'b0;
              relock <= auto_relock_q;
              state <= ACKNOWLEDGE;
            end
          end

          ACKNOWLEDGE: begin
            timer <= '0;
            if (relock) begin
              band_q <= 3'd0;
              wsel_q <= WSEL_MINUS;
              state <= PRESET;
            end else begin
              wsel_q <= WSEL_NONE;
              state <= IDLE;
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

  // read port
  always_comb begin
    rdata = 8'd0;
    case (addr)
      ADDR_CONTROL: rdata = {4'd0, force_icode_q, force_band_q, auto_relock_q, enable_q};
      ADDR_BAND: rdata = {1'b0, band_q, 1'b0, band_override};
      ADDR_ICODE: rdata = {icode_q, icode_override};
      ADDR_STATUS: rdata = {4'd0, state != IDLE && state != MONITOR, fail_q, lost_q, lock};
      ADDR_WORD: rdata = word_q;
      default:
        if (addr >= ADDR_TRIM && addr < ADDR_TRIM + 4'd8) rdata = {4'd0, trim_q[3'(addr - ADDR_TRIM)]};
    endcase
  end

  // lock falls with missing at once, before clk4 runs again
  assign lock = lock_q && !missing;
  assign lost = lost_q;
  assign calib_fail = fail_q;
  assign start = start_q;
  assign band = band_q;
  assign icode = icode_q;
  assign wsel = wsel_q;
  // reset clears the monitor too, since its latch powers up in either state
  assign clear_missing = clear_q || !rst_n;

endmodule
