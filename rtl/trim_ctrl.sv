// -----------------------------------------------------------------------------
// trim_ctrl.sv  offset trim search and serial code port
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module trim_ctrl #(parameter int N_SETTLE = 30) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       trim_go,
  input  logic       cmp_q,
  input  logic       sck,
  input  logic       sdi,
  input  logic       load_n,
  output logic [5:0] d,
  output logic       cmp_ck,
  output logic       done,
  output logic       clip,
  output logic       sdo);

  localparam int COUNT_WIDTH = $clog2(N_SETTLE + 1);

  typedef enum logic [2:0] {IDLE, SET, SETTLE, STROBE, DECIDE} state_t;

  state_t                 state;
  logic [2:0]             bit_index;
  logic [COUNT_WIDTH-1:0] count;
  logic [5:0]             d_decided;
  logic [5:0]             shift;
  logic                   selected;

  // ---------------------------------------------------------------------------
  // input synchronisers
  // ---------------------------------------------------------------------------
  // The port is sampled on CLK. Every SCK level, and the time from a LOAD_N
  // edge to the nearest SCK edge, must last at least two CLK periods, so SCK
  // is at most CLK/4. SDI changes while SCK is low. SDO moves up to three CLK
  // periods after a rising SCK edge, so the tester reads it just before the
  // next one, and the first rising SCK edge comes at least four CLK periods
  // after LOAD_N falls.
  logic [2:0] go_sync;
  logic [2:0] sck_sync;
  logic [2:0] load_sync;
  logic [1:0] sdi_sync;
  logic       go_rise;
  logic       sck_rise;
  logic       load_fall;
  logic       load_rise;
  logic       start;
  logic       idle;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      go_sync   <= '0;
      sck_sync  <= '0;
      load_sync <= '1;
      sdi_sync  <= '0;
    end else begin
      go_sync   <= {go_sync[1:0], trim_go};
      sck_sync  <= {sck_sync[1:0], sck};
      load_sync <= {load_sync[1:0], load_n};
      sdi_sync  <= {sdi_sync[0], sdi};
    end

  assign go_rise   = go_sync[1] & ~go_sync[2];
  assign sck_rise  = sck_sync[1] & ~sck_sync[2];
  assign load_fall = ~load_sync[1] & load_sync[2];
  assign load_rise = load_sync[1] & ~load_sync[2];
  assign idle      = (state == IDLE);

  // TRIM_GO is ignored while LOAD_N is low or the port is still selected
  assign start = go_rise & load_sync[1] & ~selected;

  // ---------------------------------------------------------------------------
  // serial port
  // ---------------------------------------------------------------------------
  // The shift register is separate from D, so D holds its code while the
  // port shifts. A LOAD_N edge during a search selects nothing.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      selected <= 1'b0;
      shift    <= '0;
    end else if (idle) begin
      if (load_fall) begin
        selected <= 1'b1;
        shift    <= d;
      end else if (selected && load_rise)
        selected <= 1'b0;
      else if (selected && sck_rise)
        shift <= {shift[4:0], sdi_sync[1]};
    end

  assign sdo = shift[5];

  // ---------------------------------------------------------------------------
  // search
  // ---------------------------------------------------------------------------
  // code after the decision on the current bit
  always_comb begin
    d_decided = d;
    if (cmp_q)
      d_decided[bit_index] = 1'b0;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state     <= IDLE;
      bit_index <= 3'd5;
      count     <= '0;
      d         <= 6'b100000;
      cmp_ck    <= 1'b0;
      done      <= 1'b0;
      clip      <= 1'b0;
    end else if (start) begin
      state     <= SET;
      bit_index <= 3'd5;
      count     <= '0;
      d         <= '0;
      cmp_ck    <= 1'b0;
      done      <= 1'b0;
      clip      <= 1'b0;
    end else
      case (state)
        // restored code
        IDLE:
          if (selected && load_rise)
            d <= shift;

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
