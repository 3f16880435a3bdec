// Homrex channel controller.
// After reset release it trims the pedestal DAC with a 6-bit successive
// approximation: each trial lets bank A integrate four windows on the cal
// capacitor, then reads the range-0 comparator in a fifth period. Inside a
// trial the drivers flip the steering to B for a moment at each window
// boundary, so the calibrating cap sees the edges of four windows. It then
// sets the half step, reconnects the anode and runs the ping-pong. The
// window in which the anode is reconnected, and SETTLE_WINDOWS after it, are
// never marked: cal_done rises at the clock rise that holds the first window
// after them, so the first window read with cal_done high is that one.

`timescale 1ns / 1ps

module controller (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp0,
    input  logic [1:0] sel,
    output logic       bank,
    output logic       rst_a_en,
    output logic       rst_b_en,
    output logic       cal,
    output logic       half,
    output logic [5:0] code,
    output logic [1:0] range,
    output logic       cal_done,
    output logic       toggle
);

  localparam logic [2:0] RESET     = 3'd0;
  localparam logic [2:0] INTEGRATE = 3'd1;
  localparam logic [2:0] COMPARE   = 3'd2;
  localparam logic [2:0] RECONNECT = 3'd3;
  localparam logic [2:0] SETTLE    = 3'd4;
  localparam logic [2:0] RUN       = 3'd5;

  // ping-pong windows after the reconnect window that cal_done leaves
  // unmarked while the channel settles from the reconnect (0 to 3). Two:
  // with one, the first window marked read 155.9 mV at tt in the channel
  // bench, past the pedestal's 155 mV, against 154.1 to 154.5 mV after it.
  localparam logic [1:0] SETTLE_WINDOWS = 2'd2;

  // reset synchroniser
  logic [1:0] sync;
  logic       ready;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  assign ready = sync[1];

  // sequence, on the rising edge
  logic [2:0] state;
  logic [1:0] windows;
  logic [5:0] probe;
  logic       bank_next;

  always_comb begin
    case (state)
      INTEGRATE: bank_next = (windows == 2'd3);
      COMPARE:   bank_next = 1'b0;
      RECONNECT: bank_next = 1'b1;
      SETTLE:    bank_next = ~bank;
      RUN:       bank_next = ~bank;
      default:   bank_next = 1'b0;
    endcase
  end

  always_ff @(posedge clk or negedge ready) begin
    if (!ready) begin
      state    <= RESET;
      windows  <= 2'd0;
      probe    <= 6'b100000;
      bank     <= 1'b1;
      rst_a_en <= 1'b1;
      rst_b_en <= 1'b1;
      cal      <= 1'b1;
      cal_done <= 1'b0;
    end else begin
      bank     <= bank_next;
      rst_a_en <= bank_next;
      rst_b_en <= ~bank_next;

      case (state)
        RESET: begin
          state   <= INTEGRATE;
          windows <= 2'd0;
        end
        INTEGRATE: begin
          windows <= windows + 2'd1;
          if (windows == 2'd3) state <= COMPARE;
        end
        COMPARE: begin
          windows <= 2'd0;
          probe   <= probe >> 1;
          if (probe[0]) begin
            state <= RECONNECT;
            cal   <= 1'b0;
          end else begin
            state <= INTEGRATE;
          end
        end
        RECONNECT: begin
          state   <= SETTLE;
          windows <= 2'd0;
        end
        SETTLE: begin
          windows <= windows + 2'd1;
          if (windows == SETTLE_WINDOWS) begin
            state    <= RUN;
            cal_done <= 1'b1;
          end
        end
        default: state <= RUN;
      endcase
    end
  end

  // Decide each trial at the falling edge, so the DAC has half a period to
  // settle before bank A is released at the next rising edge.
  always_ff @(negedge clk or negedge ready) begin
    if (!ready) begin
      code   <= 6'b100000;
      half   <= 1'b0;
      range  <= 2'd0;
      toggle <= 1'b0;
    end else begin
      range  <= sel;
      toggle <= (state == INTEGRATE) && (windows != 2'd3);
      if (state == COMPARE) begin
        code <= (code & ~(cmp0 ? probe : 6'd0)) | (probe >> 1);
        if (probe[0]) half <= 1'b1;
      end
    end
  end

endmodule
