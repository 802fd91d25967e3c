// Channel sequencer and start-up trim search of the richold track-and-hold.
`timescale 1ns / 1ps

module richold_ctrl (
  input  logic        ph2,        // hold phase, rising edge starts each hold
  input  logic        rst_n,      // asynchronous reset
  input  logic        cal_en,     // taken once, at the synchroniser's release
  input  logic        mode,       // 0 scan, 1 single channel
  input  logic [3:0]  ch,
  input  logic        comp,       // SR latch output of the comparator
  output logic [16:0] sel,        // one-hot, bit 16 is the reference channel
  output logic [16:0] pre,
  output logic [5:0]  trim,
  output logic        swap,
  output logic        cmp_en,     // comparator bias and strobe enable
  output logic [3:0]  chan,       // channel held from this edge, 0 during calibration
  output logic        cal_done
);

  localparam logic [4:0] REF = 5'd16;
  localparam logic [5:0] NEUTRAL = 6'd32;
  localparam logic [5:0] FIRST_TRIAL = 6'b100000;

  typedef enum logic [1:0] {IDLE, SETUP, SEARCH, RUN} state_t;

  // RESET SYNCHRONISER
  logic rst_meta, rst_sync;

  always_ff @(posedge ph2 or negedge rst_n) begin
    if (!rst_n) begin
      rst_meta <= 1'b0;
      rst_sync <= 1'b0;
    end else begin
      rst_meta <= 1'b1;
      rst_sync <= rst_meta;
    end
  end

  // CALIBRATION ENABLE
  // CAL_EN is loaded on the edges that release the synchroniser and frozen
  // from the one that raises rst_sync, so a later change waits for the next
  // reset and can never move the code while CAL_DONE is high.
  logic cal_taken;

  always_ff @(posedge ph2 or negedge rst_n) begin
    if (!rst_n)
      cal_taken <= 1'b0;
    else if (!rst_sync)
      cal_taken <= cal_en;
  end

  // STATE
  state_t     state, state_next;
  logic [4:0] sel_index, sel_index_next, pre_index, pre_index_next;
  logic       sel_valid, sel_valid_next, pre_valid, pre_valid_next;
  logic [2:0] bit_index, bit_index_next;
  logic [5:0] code, code_next, first_code, first_code_next;
  logic       swap_next, cmp_en_next, cal_done_next;

  // CHANNEL TARGET
  logic [4:0] target;

  always_comb begin
    if (mode)
      target = {1'b0, ch};
    else if (pre_valid && pre_index < 5'd15)
      target = pre_index + 5'd1;
    else
      target = 5'd0;
  end

  // SEARCH DECISION
  // COMP ^ SWAP high means OUT is above VREF, so the trial bit is cleared
  logic       above;
  logic [5:0] decided;
  logic [6:0] code_sum;
  logic [5:0] code_average;       // rounded half up

  assign above        = comp ^ swap;
  assign decided      = above ? (code & ~(6'd1 << bit_index)) : code;
  assign code_sum     = {1'b0, first_code} + {1'b0, decided} + 7'd1;
  assign code_average = code_sum[6:1];

  // NEXT STATE
  always_comb begin
    state_next      = state;
    sel_index_next  = sel_index;
    sel_valid_next  = sel_valid;
    pre_index_next  = pre_index;
    pre_valid_next  = pre_valid;
    bit_index_next  = bit_index;
    code_next       = code;
    first_code_next = first_code;
    swap_next       = swap;
    cmp_en_next     = cmp_en;
    cal_done_next   = cal_done;

    case (state)
      IDLE: begin
        pre_valid_next = 1'b1;
        if (cal_taken) begin
          state_next     = SETUP;
          pre_index_next = REF;
          cmp_en_next    = 1'b1;
        end else begin
          state_next     = RUN;
          pre_index_next = target;
        end
      end

      SETUP: begin
        sel_index_next = pre_index;
        sel_valid_next = 1'b1;
        if (sel_valid) begin
          state_next     = SEARCH;
          bit_index_next = 3'd5;
          code_next      = FIRST_TRIAL;
        end
      end

      SEARCH: begin
        if (bit_index != 3'd0) begin
          bit_index_next = bit_index - 3'd1;
          code_next      = decided | (6'd1 << (bit_index - 3'd1));
        end else if (!swap) begin
          first_code_next = decided;
          swap_next       = 1'b1;
          bit_index_next  = 3'd5;
          code_next       = FIRST_TRIAL;
        end else begin
          code_next      = code_average;
          swap_next      = 1'b0;
          cmp_en_next    = 1'b0;
          state_next     = RUN;
          pre_index_next = target;
        end
      end

      RUN: begin
        sel_index_next = pre_index;
        sel_valid_next = pre_valid;
        pre_index_next = target;
        if (sel_valid && sel_index != REF)
          cal_done_next = 1'b1;
      end

      default: state_next = IDLE;
    endcase
  end

  // REGISTERS
  always_ff @(posedge ph2 or negedge rst_sync) begin
    if (!rst_sync) begin
      state      <= IDLE;
      sel_index  <= 5'd0;
      sel_valid  <= 1'b0;
      pre_index  <= 5'd0;
      pre_valid  <= 1'b0;
      bit_index  <= 3'd5;
      code       <= NEUTRAL;
      first_code <= NEUTRAL;
      swap       <= 1'b0;
      cmp_en     <= 1'b0;
      cal_done   <= 1'b0;
      chan       <= 4'd0;
      sel        <= '0;
      pre        <= '0;
    end else begin
      state      <= state_next;
      sel_index  <= sel_index_next;
      sel_valid  <= sel_valid_next;
      pre_index  <= pre_index_next;
      pre_valid  <= pre_valid_next;
      bit_index  <= bit_index_next;
      code       <= code_next;
      first_code <= first_code_next;
      swap       <= swap_next;
      cmp_en     <= cmp_en_next;
      cal_done   <= cal_done_next;
      chan       <= (sel_index == REF) ? 4'd0 : sel_index[3:0];
      // one-hot outputs straight from flops, so SEL and PRE never glitch
      sel        <= sel_valid_next ? 17'd1 << sel_index_next : 17'd0;
      pre        <= pre_valid_next ? 17'd1 << pre_index_next : 17'd0;
    end
  end

  assign trim = code;

endmodule
