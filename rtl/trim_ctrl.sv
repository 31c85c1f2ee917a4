// -----------------------------------------------------------------------------
// trim_ctrl.sv  offset trim successive-approximation search
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module trim_ctrl #(parameter int N_SETTLE = 30) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       trim_go,
  input  logic       cmp_q,
  output logic [5:0] d,
  output logic       cmp_ck,
  output logic       done,
  output logic       clip);

  localparam int COUNT_WIDTH = $clog2(N_SETTLE + 1);

  typedef enum logic [2:0] {IDLE, SET, SETTLE, STROBE, DECIDE} state_t;

  state_t                 state;
  logic [2:0]             bit_index;
  logic [COUNT_WIDTH-1:0] count;
  logic [2:0]             go_sync;
  logic                   go_rise;
  logic [5:0]             d_decided;

  // trim_go synchroniser and edge detect
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      go_sync <= '0;
    else
      go_sync <= {go_sync[1:0], trim_go};

  assign go_rise = go_sync[1] & ~go_sync[2];

  // code after the decision on the current bit
  always_comb begin
    d_decided = d;
    if (cmp_q)
      d_decided[bit_index] = 1'b0;
  end

  // search
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state     <= IDLE;
      bit_index <= 3'd5;
      count     <= '0;
      d         <= 6'b100000;
      cmp_ck    <= 1'b0;
      done      <= 1'b0;
      clip      <= 1'b0;
    end else if (go_rise) begin
      state     <= SET;
      bit_index <= 3'd5;
      count     <= '0;
      d         <= '0;
      cmp_ck    <= 1'b0;
      done      <= 1'b0;
      clip      <= 1'b0;
    end else
      case (state)
        SET: begin
          d[bit_index] <= 1'b1;
          count        <= '0;
          state        <= SETTLE;
        end

        // cmp_ck rises N_SETTLE clocks after d changed
        SETTLE:
          if (count == COUNT_WIDTH'(N_SETTLE - 1)) begin
            cmp_ck <= 1'b1;
            state  <= STROBE;
          end else
            count <= count + 1'b1;

        STROBE: begin
          cmp_ck <= 1'b0;
          state  <= DECIDE;
        end

        // cmp_q is sampled a full clock after cmp_ck falls, while the latch holds it
        DECIDE: begin
          d <= d_decided;
          if (bit_index == 3'd0) begin
            done  <= 1'b1;
            clip  <= (d_decided == 6'd0) || (d_decided == 6'd63);
            state <= IDLE;
          end else begin
            bit_index <= bit_index - 1'b1;
            state     <= SET;
          end
        end

        default: state <= IDLE;
      endcase

endmodule
