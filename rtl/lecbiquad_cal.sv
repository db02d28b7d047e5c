`timescale 1ns/1ps
// Start-up search of the filter code against the injected tone.
module lecbiquad_cal #(
  parameter int SETTLE_HIGH = 3300,
  parameter int SETTLE_LOW  = 15000
) (
  input  logic       clk,
  input  logic       rstn,
  input  logic       cal,
  input  logic       range_high,
  input  logic [7:0] ndiv,
  input  logic [5:0] d,
  input  logic       cmp_high,
  input  logic       cmp_low,
  output logic [5:0] code,
  output logic       half,
  output logic       tone_en,
  output logic       tone_p,
  output logic       tone_n,
  output logic       strobe_high,
  output logic       strobe_low,
  output logic       done,
  output logic       calerr
);

  typedef enum logic [1:0] {IDLE, SETTLE, SEARCH, FINISHED} state_t;

  // RESET RELEASE
  logic [1:0] reset_chain;
  logic       released;

  always_ff @(posedge clk or negedge rstn)
    if (!rstn) reset_chain <= '0;
    else       reset_chain <= {reset_chain[0], 1'b1};

  assign released = reset_chain[1];

  // SYNCHRONISERS
  logic [1:0] cal_chain, high_chain, low_chain;
  logic       enabled, below;

  always_ff @(posedge clk or negedge released)
    if (!released) begin
      cal_chain  <= '0;
      high_chain <= '0;
      low_chain  <= '0;
    end else begin
      cal_chain  <= {cal_chain[0], cal};
      high_chain <= {high_chain[0], cmp_high};
      low_chain  <= {low_chain[0], cmp_low};
    end

  assign enabled = cal_chain[1];

  // PIN CHANGES
  // The held copies follow the pins on every clock, and a difference is kept in one flop so
  // that the whole state machine sees the same restart even if a pin moves at the clock edge.
  logic [7:0] ndiv_held;
  logic       range_held, changed;

  always_ff @(posedge clk or negedge released)
    if (!released) begin
      ndiv_held  <= '0;
      range_held <= 1'b0;
      changed    <= 1'b0;
    end else begin
      ndiv_held  <= ndiv;
      range_held <= range_high;
      changed    <= (ndiv != ndiv_held) || (range_high != range_held);
    end

  assign below = range_held ? high_chain[1] : low_chain[1];

  // TONE PHASE
  // The count runs down from N to 1 in each quarter. The level is 3q + 1 - N in the even
  // quarters and 3q + 1 - 2N in the odd ones (q from 0), so its sign gives the three-level
  // tone with z = round(N / 3) and no divider. It steps by 3 and is inverted at each
  // quarter's end, which takes one form to the next.
  state_t      state;
  logic [13:0] count;        // settle cycles, then cycles left in the quarter of the tone
  logic [1:0]  quarter;
  logic [9:0]  level;
  logic        count_end, on;

  assign count_end = count == 14'd1;
  assign on        = level[9] ^ !quarter[0];

  // SAMPLE TIMING
  // The mark starts quarter 3 (k = 3N - 1 at the outputs, which follow the count by one
  // cycle) and goes through three flops, so the vote reads the comparator as the first
  // synchroniser flop took it at the clock edge where the outputs reach k = 3N.
  logic [2:0] mark_chain;
  logic       vote;

  always_ff @(posedge clk or negedge released)
    if (!released) mark_chain <= '0;
    else           mark_chain <= {mark_chain[1:0], state == SEARCH && quarter == 2'd2 && count_end};

  assign vote = mark_chain[2];

  // DECISION
  logic [4:0] sample;        // 13 to 15 while the trial code settles, 16 to 22 counted
  logic [3:0] ones, total;
  logic [5:0] trial;         // bit under trial, zero for the check at an end
  logic       last, keep, finish;
  logic [5:0] result;
  logic [5:0] search_code;   // trial code, then the result

  assign total  = ones + {3'b0, below};
  assign last   = vote && sample == 5'd22;
  assign keep   = total[2];            // four of seven
  assign result = (keep ? search_code : search_code & ~trial) | (trial >> 1);
  assign finish = last && (trial == 6'd0 || trial == 6'b000001 && result != 6'd63 && result != 6'd0);

  // TONE AND STROBES
  logic running;

  assign running = enabled && !changed && state == SEARCH && !finish;

  always_ff @(posedge clk or negedge released)
    if (!released) begin
      tone_p      <= 1'b0;
      tone_n      <= 1'b0;
      strobe_high <= 1'b0;
      strobe_low  <= 1'b0;
    end else begin
      tone_p      <= running && on && !quarter[1];
      tone_n      <= running && on && quarter[1];
      strobe_high <= running && quarter[1] == quarter[0] && range_held;
      strobe_low  <= running && quarter[1] == quarter[0] && !range_held;
    end

  // CODE MUX
  // The pins reach the code through no flop, so that with CAL low, in reset, or after a reset
  // with no clock, the filter runs on D5..D0.
  assign code = state == IDLE ? d : search_code;

  // SEARCH
  always_ff @(posedge clk or negedge released)
    if (!released) begin
      state       <= IDLE;
      count       <= '0;
      quarter     <= '0;
      level       <= '0;
      sample      <= '0;
      ones        <= '0;
      trial       <= '0;
      search_code <= '0;
      half        <= 1'b0;
      tone_en     <= 1'b0;
      done        <= 1'b0;
      calerr      <= 1'b0;
    end else begin
      if (!enabled) begin
        state   <= IDLE;
        half    <= 1'b0;
        tone_en <= 1'b0;
        done    <= 1'b0;
        calerr  <= 1'b0;
      end else if (state == IDLE || changed) begin
        count   <= range_held ? 14'(SETTLE_HIGH) : 14'(SETTLE_LOW);
        tone_en <= 1'b0;
        search_code <= 6'd32;
        trial   <= 6'b100000;
        if (ndiv_held == 8'd0) state <= FINISHED;
        else                   state <= SETTLE;
        half    <= ndiv_held != 8'd0;
        done    <= ndiv_held == 8'd0;
        calerr  <= ndiv_held == 8'd0;
      end else if (state == SETTLE) begin
        count   <= count - 14'd1;
        tone_en <= 1'b1;
        if (count_end) begin
          state   <= SEARCH;
          count   <= {6'd0, ndiv_held};
          quarter <= '0;
          level   <= ~({2'b0, ndiv_held} - 10'd2);
          sample  <= 5'd13;
          ones    <= '0;
        end
      end else if (state == SEARCH && finish) begin
        state   <= FINISHED;
        half    <= 1'b0;
        tone_en <= 1'b0;
        done    <= 1'b1;
        calerr  <= trial == 6'd0 && (search_code == 6'd63 ? keep : !keep);
        if (trial != 6'd0) search_code <= result;
      end else if (state == SEARCH) begin
        count       <= count_end ? {6'd0, ndiv_held} : count - 14'd1;
        quarter     <= quarter + {1'b0, count_end};
        level       <= count_end ? ~level : level + 10'd3;

        if (vote) begin
          sample <= last ? 5'd13 : sample + 5'd1;
          ones   <= last ? 4'd0 : sample[4] ? total : ones;
        end

        if (last) begin
          search_code <= result;
          trial <= trial >> 1;
          if (trial == 6'b000001) half <= 1'b0;
        end
      end
    end

endmodule
