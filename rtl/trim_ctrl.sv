// Slicer offset trim controller
`timescale 1ns / 1ps

module trim_ctrl (
    input        clk,
    input        rst_n,
    input        dec,
    output [4:0] code,
    output       half,
    output       cal,
    output       ready,
    output       wake
);

  // Code 01111 with the half element on is the DAC's balanced point, so the
  // latch sees no trim current difference while rst_n is low.
  localparam logic [4:0] CODE_ZERO = 5'b01111;
  localparam logic [4:0] CODE_MID = 5'b10000;

  typedef enum logic [1:0] {
    START,
    SEARCH,
    DONE
  } state_t;

  state_t state;
  logic [4:0] code_q;
  logic [2:0] bit_q;
  logic [2:0] votes_q;
  logic [2:0] ones_q;
  logic half_q, cal_q, ready_q, wake_q;

  logic [2:0] ones_next;
  logic too_high;

  // The slicer decides at the start of p1 and holds dec through p2, so the
  // controller is clocked by the rising edge of p2.

  // Count the fifth vote in the same cycle as the decision
  assign ones_next = ones_q + {2'b00, dec};
  assign too_high = (ones_next >= 3'd3);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= START;
      code_q  <= CODE_ZERO;
      bit_q   <= 3'd4;
      votes_q <= 3'd0;
      ones_q  <= 3'd0;
      half_q  <= 1'b1;
      cal_q   <= 1'b0;
      ready_q <= 1'b0;
      wake_q  <= 1'b0;
    end else begin
      case (state)
        // short the inputs and try the top bit
        START: begin
          state   <= SEARCH;
          code_q  <= CODE_MID;
          bit_q   <= 3'd4;
          votes_q <= 3'd0;
          ones_q  <= 3'd0;
          half_q  <= 1'b0;
          cal_q   <= 1'b1;
        end

        // five votes per bit, clear the bit on a majority of ones
        SEARCH: begin
          if (votes_q == 3'd4) begin
            votes_q <= 3'd0;
            ones_q  <= 3'd0;
            if (bit_q == 3'd0) begin
              state   <= DONE;
              code_q  <= too_high ? (code_q & 5'b11110) : code_q;
              half_q  <= 1'b1;
              cal_q   <= 1'b0;
              ready_q <= 1'b1;
            end else begin
              code_q <= (too_high ? (code_q & ~(5'b00001 << bit_q)) : code_q) | (5'b00001 << (bit_q - 3'd1));
              bit_q  <= bit_q - 3'd1;
            end
          end else begin
            votes_q <= votes_q + 3'd1;
            ones_q  <= ones_next;
          end
        end

        // pass the slicer decision on
        default: begin
          wake_q <= dec;
        end
      endcase
    end
  end

  assign code  = code_q;
  assign half  = half_q;
  assign cal   = cal_q;
  assign ready = ready_q;
  assign wake  = wake_q;

endmodule

// Co-simulation top with one input and one output vector
module trim_ctrl_cosim (
    input  [2:0] din,
    output [8:0] dout
);

  trim_ctrl core (
      .clk  (din[2]),
      .rst_n(din[1]),
      .dec  (din[0]),
      .code (dout[8:4]),
      .half (dout[3]),
      .cal  (dout[2]),
      .ready(dout[1]),
      .wake (dout[0])
  );

endmodule
