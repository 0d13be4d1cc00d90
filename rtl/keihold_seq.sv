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

  // STATE MACHINE
  // A start while busy restarts from WAKE, because the local oscillator has changed again.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= IDLE;
      count    <= '0;
      test_run <= 1'b0;
      flag     <= 1'b0;
    end else if (start_rise) begin
      state    <= WAKE;
      count    <= 7'(WAKE_CYCLES - 1);
      test_run <= tm_sync[1];
      flag     <= 1'b0;
    end else begin
      case (state)
        IDLE: ;
        WAKE:
          if (count == 0) begin
            state <= LOOP;
            count <= 7'(LOOP_CYCLES - 1);
          end else
            count <= count - 1'b1;
        LOOP:
          if (count == 0) begin
            state <= RELEASE;
            count <= 7'(RELEASE_CYCLES - 1);
          end else
            count <= count - 1'b1;
        RELEASE:
          if (count != 0)
            count <= count - 1'b1;
          else if (test_run) begin
            state <= TEST;
            count <= 7'(TEST_CYCLES - 1);
          end else
            state <= DONE;
        TEST:
          if (count == 0)
            state <= STROBE;
          else
            count <= count - 1'b1;
        STROBE: begin
          state <= DONE;
          flag  <= ~hi & ~lo;
        end
        DONE:
          state <= IDLE;
        default:
          state <= IDLE;
      endcase
    end
  end

  // OUTPUT DECODE
  always_comb begin
    int_en  = (state == WAKE) | (state == LOOP) | (state == RELEASE);
    int_rst = (state == WAKE);
    loop    = (state == LOOP);
    cmp_en  = (state == TEST) | (state == STROBE);
    strobe  = (state == STROBE);
    busy    = (state != IDLE);
  end

endmodule
