// Offset-cancellation sequencer of the keihold channel.
module keihold_seq (
  input  logic clk,
  input  logic rst_n,
  input  logic start,
  input  logic tm,
  input  logic hi,
  input  logic lo,
  output logic int_en,
  output logic int_rst,
  output logic loop,
  output logic cmp_en,
  output logic strobe,
  output logic flag,
  output logic busy
);

  // STATE LENGTHS
  localparam int WAKE_CYCLES    = 8;
  localparam int LOOP_CYCLES    = 96;
  localparam int RELEASE_CYCLES = 2;
  localparam int TEST_CYCLES    = 8;

  typedef enum logic [2:0] {
    IDLE,
    WAKE,
    LOOP,
    RELEASE,
    TEST,
    STROBE,
    DONE
  } state_t;

  state_t     state;
  logic [6:0] count;
  logic [1:0] start_sync;
  logic [1:0] tm_sync;    // same two stages as start, so tm is read from the same clock edge
  logic       start_seen;
  logic       test_run;

  // INPUT SYNCHRONISERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_sync <= 2'b00;
      tm_sync    <= 2'b00;
      start_seen <= 1'b0;
    end else begin
      start_sync <= {start_sync[0], start};
      tm_sync    <= {tm_sync[0], tm};
      start_seen <= start_sync[1];
    end
  end

  wire start_rise = start_sync[1] & ~start_seen;

  // NEXT STATE
  // A start while busy restarts from WAKE, because the local oscillator has changed again.
  state_t     state_next;
  logic [6:0] count_next;

  always_comb begin
    state_next = state;
    count_next = count;
    if (start_rise) begin
      state_next = WAKE;
      count_next = 7'(WAKE_CYCLES - 1);
    end else begin
      case (state)
        IDLE: ;
        WAKE:
          if (count == 0) begin
            state_next = LOOP;
            count_next = 7'(LOOP_CYCLES - 1);
          end else
            count_next = count - 1'b1;
        LOOP:
          if (count == 0) begin
            state_next = RELEASE;
            count_next = 7'(RELEASE_CYCLES - 1);
          end else
            count_next = count - 1'b1;
        RELEASE:
          if (count != 0)
            count_next = count - 1'b1;
          else if (test_run) begin
            state_next = TEST;
            count_next = 7'(TEST_CYCLES - 1);
          end else
            state_next = DONE;
        TEST:
          if (count == 0)
            state_next = STROBE;
          else
            count_next = count - 1'b1;
        STROBE:
          state_next = DONE;
        DONE:
          state_next = IDLE;
        default:
          state_next = IDLE;
      endcase
    end
  end

  // STATE AND OUTPUT REGISTERS
  // Every output is a flop loaded with the decode of the next state, so it changes with the state and cannot
  // glitch: a decode of the binary state itself can pass through LOOP (010) on RELEASE (011) to TEST (100) or
  // DONE (110) and close the sample switch for a moment.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= IDLE;
      count    <= '0;
      test_run <= 1'b0;
      flag     <= 1'b0;
      int_en   <= 1'b0;
      int_rst  <= 1'b0;
      loop     <= 1'b0;
      cmp_en   <= 1'b0;
      strobe   <= 1'b0;
      busy     <= 1'b0;
    end else begin
      state    <= state_next;
      count    <= count_next;
      int_en   <= (state_next == WAKE) | (state_next == LOOP) | (state_next == RELEASE);
      int_rst  <= (state_next == WAKE);
      loop     <= (state_next == LOOP);
      cmp_en   <= (state_next == TEST) | (state_next == STROBE);
      strobe   <= (state_next == STROBE);
      busy     <= (state_next != IDLE);
      if (start_rise) begin
        test_run <= tm_sync[1];
        flag     <= 1'b0;
      end else if (state == STROBE)
        flag     <= ~hi & ~lo;
    end
  end

endmodule
