// Successive-step search of the two delay codes from the phase detector's decisions.
`timescale 1ns / 1ps

module bigpico_ctrl (
  input  logic       clk,      // 50 MHz measurement clock, acted on at its falling edge
  input  logic       start,
  input  logic       pd,       // asynchronous reset, high while powered down
  input  logic       a_first,
  input  logic       b_first,
  output logic [5:0] dcca,
  output logic [5:0] dccb,
  output logic       done
);

  typedef enum logic [2:0] {IDLE, DISCARD, FIRST, RAISE_A, RAISE_B, FINISHED} state_t;

  state_t state;
  logic   start_seen;
  logic   start_rise, lead_a, lead_b;

  // Equal detector outputs mean no decision this cycle.
  assign lead_a     = a_first & ~b_first;
  assign lead_b     = b_first & ~a_first;
  assign start_rise = start & ~start_seen;

  // start_seen resets high, so a start already held during power-down does not
  // begin a measurement: only a rising edge after pd counts.
  always_ff @(negedge clk or posedge pd) begin
    if (pd) begin
      state      <= IDLE;
      start_seen <= 1'b1;
      dcca       <= '0;
      dccb       <= '0;
      done       <= 1'b0;
    end else begin
      start_seen <= start;

      case (state)
        IDLE, FINISHED: begin
          if (start_rise) begin
            dcca  <= '0;
            dccb  <= '0;
            done  <= 1'b0;
            state <= DISCARD;
          end
        end

        // The first decision after a clear was launched with the old codes.
        DISCARD: state <= FIRST;

        FIRST: begin
          if (lead_a) begin
            dcca  <= dcca + 6'd1;
            state <= RAISE_A;
          end else if (lead_b) begin
            dccb  <= dccb + 6'd1;
            state <= RAISE_B;
          end
        end

        RAISE_A: begin
          if (lead_b || (lead_a && dcca == 6'd63)) begin
            done  <= 1'b1;
            state <= FINISHED;
          end else if (lead_a) begin
            dcca <= dcca + 6'd1;
          end
        end

        RAISE_B: begin
          if (lead_a || (lead_b && dccb == 6'd63)) begin
            done  <= 1'b1;
            state <= FINISHED;
          end else if (lead_b) begin
            dccb <= dccb + 6'd1;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
