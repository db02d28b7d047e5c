`timescale 1ns/1ps
// Self-checking bench of lecbiquad_cal around a behavioural model of the filter.
module tb_lecbiquad_cal;

  localparam int     SETTLE_HIGH = 3300;
  localparam int     SETTLE_LOW  = 15000;
  localparam real    BIAS_HIGH   = 27300.0;   // ns
  localparam real    BIAS_LOW    = 125000.0;  // ns
  localparam real    CMP_DELAY   = 20.0;      // ns
  localparam real    TONE_LIMIT  = 24.5e6;    // highest tone the 20 ns comparator can follow at N = 1
  localparam longint CYCLE_LIMIT = 200_000_000;

  // DUT
  logic       clk = 1'b0, rstn = 1'b1, cal = 1'b1, range_high = 1'b1;
  logic [7:0] ndiv = 8'd10;
  logic [5:0] d = 6'd5;
  logic       cmp_high, cmp_low;
  wire  [5:0] code;
  wire        half, tone_en, tone_p, tone_n, strobe_high, strobe_low, done, calerr;

  lecbiquad_cal dut (.*);

  // FIGURES
  int    failures = 0, unknown_outputs = 0, cases = 0, checks = 0, printed = 0;
  string case_name = "power-up";

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (printed < 200) $display("FAIL %s: %s", case_name, what);
      printed++;
    end
  endtask

  function automatic int unknown_bits();
    logic [13:0] outputs;
    int          count = 0;
    outputs = {code, half, tone_en, tone_p, tone_n, strobe_high, strobe_low, done, calerr};
    foreach (outputs[i]) if (outputs[i] === 1'bx || outputs[i] === 1'bz) count++;
    return count;
  endfunction

  task automatic checkpoint(input string where);
    int count;
    count = unknown_bits();
    unknown_outputs += count;
    checks++;
    if (count != 0 && printed < 200) begin
      $display("UNKNOWN %s, %s: %0d output bits x or z", case_name, where, count);
      printed++;
    end
  endtask

  // CLOCK
  real    period = 25.0;  // ns
  bit     running = 1'b0;
  longint cycles = 0;

  always begin
    wait (running);
    #(period / 2.0) clk = 1'b1;
    #(period / 2.0) clk = 1'b0;
  end

  always @(posedge clk) begin
    cycles++;
    if (cycles > CYCLE_LIMIT) begin
      $display("watchdog: %0d cycles in case %s, figures withheld", cycles, case_name);
      $finish;
    end
  end

  task automatic stop_clock();
    running = 1'b0;
    wait (clk == 1'b0);
    #(period);
  endtask

  task automatic start_clock(input real new_period);
    period  = new_period;
    running = 1'b1;
  endtask

  // TABLE
  real   fc [0:1][0:63];
  string corner;

  task automatic read_table();
    string path, line, name;
    int    fd, found, r, c, n;
    real   f;
    if (!$value$plusargs("TABLE=%s", path)) path = "benches/logic/fc_table.txt";
    if (!$value$plusargs("CORNER=%s", corner)) corner = "tt";
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("cannot open %s, figures withheld", path);
      $finish;
    end
    found = 0;
    while (!$feof(fd)) begin
      n = $fgets(line, fd);
      if (n <= 0 || line.len() == 0 || line[0] == "#") continue;
      if ($sscanf(line, "%s %d %d %f", name, r, c, f) == 4 && name == corner && r >= 0 && r <= 1
          && c >= 0 && c <= 63) begin
        fc[r][c] = f;
        found++;
      end
    end
    $fclose(fd);
    if (found != 128) begin
      $display("%s has %0d rows for corner %s where 128 are needed, figures withheld", path, found, corner);
      $finish;
    end
  endtask

  // FILTER MODEL
  real  changed_at = 0.0, started_at = 0.0;
  logic cmp_model = 1'bx;
  int   fall_count = 0;

  function automatic real tone_hz();
    return 1.0e9 / (4.0 * ndiv * period);
  endfunction

  function automatic real cutoff(input bit high, input int value, input bit halved);
    return fc[high][value] * (value + 1 - 0.5 * halved) / (value + 1);
  endfunction

  always @(code or half) changed_at = $realtime;

  always @(posedge rstn or posedge cal or range_high) begin
    started_at = $realtime;
    cmp_model  = 1'bx;
  end

  task automatic strobe_fall();
    logic value;
    int   id;
    real  tone_period;
    fall_count++;
    id          = fall_count;
    tone_period = 4.0 * ndiv * period;
    if ((^{code, half}) === 1'bx || $realtime - changed_at < 2.0 * tone_period
        || $realtime - started_at < (range_high ? BIAS_HIGH : BIAS_LOW))
      value = 1'bx;
    else
      value = cutoff(range_high, code, half) < tone_hz();
    cmp_model = 1'bx;
    #(CMP_DELAY);
    if (id == fall_count) cmp_model = value;
  endtask

  always @(negedge strobe_high) if (range_high === 1'b1) strobe_fall();
  always @(negedge strobe_low)  if (range_high === 1'b0) strobe_fall();

  assign cmp_high = range_high ? cmp_model : 1'bx;
  assign cmp_low  = range_high ? 1'bx : cmp_model;

  // WAVEFORM MONITOR
  // The tone and strobes are checked a quarter cycle after every edge of theirs, which
  // keeps the bench off the clock. tone_en rises on the settle count's first cycle, so that
  // the injector settles with the filter, and falls for a cycle at each restart; the
  // registered outputs show k = 0 on the cycle after the settle count's last.
  bit     watching = 1'b0, monitor_high;
  int     monitor_ndiv;
  longint tone_start;

  always @(posedge tone_en) begin
    tone_start   = cycles + (range_high ? SETTLE_HIGH : SETTLE_LOW) - 1;
    monitor_ndiv = ndiv;
    monitor_high = range_high;
  end

  always @(code or half or tone_en or tone_p or tone_n or strobe_high or strobe_low or done or calerr)
    if (watching) begin
      bit expect_p, expect_n, expect_strobe;
      int z, position;
      #(period / 4.0);
      if (unknown_bits() != 0) checkpoint("output edge");
      expect_p      = 1'b0;
      expect_n      = 1'b0;
      expect_strobe = 1'b0;
      position      = -1;
      if (tone_en === 1'b1 && cycles > tone_start) begin
        position      = (cycles - tone_start - 1) % (4 * monitor_ndiv);
        z             = (monitor_ndiv + 1) / 3;
        expect_p      = position >= z && position < 2 * monitor_ndiv - z;
        expect_n      = position >= 2 * monitor_ndiv + z && position < 4 * monitor_ndiv - z;
        expect_strobe = position >= 3 * monitor_ndiv || position < monitor_ndiv;
      end
      if (tone_p !== expect_p || tone_n !== expect_n || strobe_high !== (expect_strobe && monitor_high)
          || strobe_low !== (expect_strobe && !monitor_high))
        check(1'b0, $sformatf("tone at k = %0d of N = %0d: tone_p %b tone_n %b strobe_high %b strobe_low %b",
                              position, monitor_ndiv, tone_p, tone_n, strobe_high, strobe_low));
    end

  // SETTLE COUNT
  bit     settle_armed = 1'b0;
  longint armed_at;

  task automatic arm_settle();
    armed_at     = cycles;
    settle_armed = 1'b1;
  endtask

  always @(posedge tone_p) if (settle_armed) begin
    longint settle;
    int     expected;
    settle_armed = 1'b0;
    settle       = cycles - armed_at;
    expected     = range_high ? SETTLE_HIGH : SETTLE_LOW;
    check(settle >= expected && settle <= expected + (ndiv + 1) / 3 + 8,
          $sformatf("tone after %0d cycles of settling, %0d expected", settle, expected));
  end

  // EXPECTED RESULT
  task automatic expected(output int result, output bit error);
    real f;
    result = 32;
    error  = 1'b1;
    if (ndiv == 8'd0) return;
    f      = tone_hz();
    result = 0;
    for (int b = 5; b >= 0; b--)
      if (cutoff(range_high, result | (1 << b), 1'b1) < f) result |= 1 << b;
    error = result == 63 && cutoff(range_high, 63, 1'b0) < f || result == 0 && cutoff(range_high, 0, 1'b0) > f;
  endtask

  function automatic int nearest();
    int best = 0;
    for (int c = 1; c < 64; c++)
      if ($abs(fc[range_high][c] - tone_hz()) < $abs(fc[range_high][best] - tone_hz())) best = c;
    return best;
  endfunction

  // STEPS
  function automatic int search_cycles();
    return SETTLE_LOW + 8 * 18 * 4 * ndiv + 64;
  endfunction

  task automatic wait_cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic wait_tone(input int limit);
    int count = 0;
    while (tone_en !== 1'b1 && count < limit) begin
      @(negedge clk);
      count++;
    end
    check(tone_en === 1'b1, $sformatf("no tone within %0d cycles", limit));
  endtask

  task automatic finish_search();
    int count = 0, limit, result, near;
    bit error;
    limit = search_cycles();
    while (done !== 1'b1 && count < limit) begin
      @(negedge clk);
      count++;
    end
    check(done === 1'b1, $sformatf("no DONE within %0d cycles", limit));
    wait_cycles(2);
    expected(result, error);
    near = ndiv == 8'd0 ? 32 : nearest();
    check(code === 6'(result), $sformatf("code %0d, the search on the model gives %0d", code, result));
    check(calerr === error, $sformatf("calerr %b, %b expected", calerr, error));
    if (ndiv != 8'd0) begin
      check(int'(code) >= near - 1 && int'(code) <= near + 1,
            $sformatf("code %0d, nearest code to %.4g Hz is %0d", code, tone_hz(), near));
      check(error == (tone_hz() < fc[range_high][0] || tone_hz() > fc[range_high][63]),
            $sformatf("calerr expected %b, tone %.4g Hz against %.4g to %.4g Hz", error, tone_hz(),
                      fc[range_high][0], fc[range_high][63]));
    end
    check({half, tone_en, tone_p, tone_n, strobe_high, strobe_low} === 6'b0,
          $sformatf("after DONE half %b tone_en %b tone_p %b tone_n %b strobes %b%b", half, tone_en,
                    tone_p, tone_n, strobe_high, strobe_low));
    checkpoint("DONE");
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    cases++;
  endtask

  // A restart by NDIV or RANGE after DONE.
  task automatic restart(input string name, input bit high, input int value);
    begin_case(name);
    range_high = high;
    ndiv       = value;
    if (value != 0) arm_settle();
    wait_cycles(8);
    if (value != 0) check(done === 1'b0, "DONE still high after the restart");
    finish_search();
  endtask

  task automatic check_idle(input string where);
    check(code === d && {done, calerr, half, tone_en, tone_p, tone_n, strobe_high, strobe_low} === 8'b0,
          $sformatf("%s: code %0d (d %0d) done %b calerr %b half %b tone_en %b", where, code, d, done,
                    calerr, half, tone_en));
    checkpoint(where);
  endtask

  task automatic check_cleared(input string where);
    check(code === d && {done, calerr, half, tone_en, tone_p, tone_n, strobe_high, strobe_low} === 8'b0,
          $sformatf("%s: code %0d (d %0d) done %b calerr %b half %b tone_en %b tone_p %b tone_n %b", where,
                    code, d, done, calerr, half, tone_en, tone_p, tone_n));
    checkpoint(where);
  endtask

  // CASES
  int fast [10] = '{2, 3, 4, 5, 8, 13, 21, 64, 200, 255};

  initial begin
    logic [13:0] held;
    real         clock;
    int          stride, offset;

    read_table();

    // POWER-UP WITH CLK HELD
    begin_case("reset with no clock from power-up");
    #100;
    rstn = 1'b0;
    #1;
    check_cleared("right after RSTN falls");
    watching = 1'b1;
    #5000;
    check_cleared("during reset");

    // FIRST SEARCH
    begin_case("first search after reset, high range, 40 MHz");
    start_clock(25.0);
    wait_cycles(20);
    check_cleared("reset with the clock running");
    #(period * 0.3);
    rstn = 1'b1;
    arm_settle();
    finish_search();

    // NDIV SWEEPS
    // With +STRIDE=3 and +OFFSET=0, 1 or 2 three runs share the NDIV values between them.
    if (!$value$plusargs("STRIDE=%d", stride)) stride = 1;
    if (!$value$plusargs("OFFSET=%d", offset)) offset = 0;
    for (int n = 1 + offset; n <= 255; n += stride)
      restart($sformatf("high range, NDIV %0d, 40 MHz", n), 1'b1, n);
    for (int n = 1 + offset; n <= 255; n += stride)
      restart($sformatf("low range, NDIV %0d, 40 MHz", n), 1'b0, n);
    restart("NDIV 0", 1'b0, 0);
    restart("NDIV 0 to 20", 1'b0, 20);

    // 80 MHZ
    // The clock changes between searches, and every range change restarts the model's bias.
    wait_cycles(1);
    period = 12.5;
    wait_cycles(4);
    for (int r = 1; r >= 0; r--) begin
      restart($sformatf("range %0d, NDIV 1, 80 MHz, bias restarted", r), 1'(r), 1);
      foreach (fast[i]) restart($sformatf("range %0d, NDIV %0d, 80 MHz", r, fast[i]), 1'(r), fast[i]);
    end

    // ENDS
    for (int r = 1; r >= 0; r--) begin
      begin_case($sformatf("range %0d, tone above code 63", r));
      if (1.05 * fc[r][63] > TONE_LIMIT) begin
        $display("NOTE range %0d: fc(63) %.4g Hz is above the tone the comparator model can follow", r, fc[r][63]);
      end else begin
        wait_cycles(1);
        period = 1.0e9 / (4.0 * 1.05 * fc[r][63]);
        wait_cycles(4);
        restart($sformatf("range %0d, tone above code 63, CLK %.4g MHz", r, 1.0e3 / period), 1'(r), 1);
        check(code === 6'd63 && calerr === 1'b1, "CALERR case gives no CALERR at code 63");
      end
      clock = 0.9 * 4.0 * 255 * fc[r][0];
      if (clock > 40.0e6) clock = 40.0e6;
      wait_cycles(1);
      period = 1.0e9 / clock;
      wait_cycles(4);
      restart($sformatf("range %0d, tone below code 0, CLK %.4g MHz", r, clock / 1.0e6), 1'(r), 255);
      check(code === 6'd0 && calerr === 1'b1, "CALERR case gives no CALERR at code 0");
    end

    // RESET DURING A SEARCH
    wait_cycles(1);
    period = 25.0;
    restart("high range, NDIV 7 before the reset cases", 1'b1, 7);
    begin_case("reset during a search, clock running");
    ndiv = 9;
    wait_tone(search_cycles());
    wait_cycles(3000);
    #(period * 0.37);
    rstn = 1'b0;
    #1;
    check_cleared("right after RSTN falls in a search");
    wait_cycles(10);
    check_cleared("reset held with the clock running");
    #(period * 0.61);
    rstn = 1'b1;
    arm_settle();
    finish_search();

    begin_case("reset during a search, clock stopped");
    ndiv = 4;
    wait_tone(search_cycles());
    wait_cycles(2000);
    stop_clock();
    held = {code, half, tone_en, tone_p, tone_n, strobe_high, strobe_low, done, calerr};
    #3000;
    check({code, half, tone_en, tone_p, tone_n, strobe_high, strobe_low, done, calerr} === held,
          "outputs moved with the clock stopped");
    rstn = 1'b0;
    #1;
    check_cleared("right after RSTN falls with no clock");
    #2000;
    rstn = 1'b1;
    #2000;
    check_cleared("reset released with no clock");
    start_clock(25.0);
    arm_settle();
    finish_search();

    // CLOCK STOPPED DURING A SEARCH
    begin_case("clock stopped during a search");
    ndiv = 30;
    range_high = 1'b0;
    arm_settle();
    wait_tone(search_cycles());
    wait_cycles(20000);
    stop_clock();
    held = {code, half, tone_en, tone_p, tone_n, strobe_high, strobe_low, done, calerr};
    checkpoint("clock stopped");
    #20000;
    check({code, half, tone_en, tone_p, tone_n, strobe_high, strobe_low, done, calerr} === held,
          "outputs moved with the clock stopped");
    checkpoint("clock stopped for 20 us");
    start_clock(25.0);
    finish_search();

    // CAL AFTER RSTN
    begin_case("CAL raised after RSTN");
    cal = 1'b0;
    d   = 6'd41;
    #(period * 0.4);
    rstn = 1'b0;
    wait_cycles(5);
    rstn = 1'b1;
    wait_cycles(2000);
    check_idle("CAL low after reset");
    d = 6'd17;
    wait_cycles(4);
    check_idle("d changed with CAL low");
    stop_clock();
    d = 6'd60;
    #1000;
    check(code === 6'd60, $sformatf("code %0d with no clock, CAL low and d 60", code));
    start_clock(25.0);
    wait_cycles(4);
    check_idle("clock back with CAL low");
    #(period * 0.2);
    cal = 1'b1;
    arm_settle();
    finish_search();

    // CAL DURING AND AFTER A SEARCH
    begin_case("CAL toggled during a search");
    ndiv = 12;
    wait_tone(search_cycles());
    wait_cycles(1500);
    #(period * 0.45);
    cal = 1'b0;
    wait_cycles(4);
    check_idle("CAL fallen during a search");
    wait_cycles(100);
    cal = 1'b1;
    arm_settle();
    finish_search();

    begin_case("CAL toggled after DONE");
    cal = 1'b0;
    wait_cycles(4);
    check_idle("CAL fallen after DONE");
    cal = 1'b1;
    arm_settle();
    wait_cycles(8);
    check(done === 1'b0, "DONE high right after CAL rose again");
    finish_search();

    // NDIV AND RANGE DURING A SEARCH
    begin_case("NDIV changed during a search");
    ndiv = 50;
    wait_tone(search_cycles());
    wait_cycles(5000);
    ndiv = 3;
    arm_settle();
    wait_cycles(8);
    finish_search();

    begin_case("RANGE changed during a search");
    range_high = 1'b1;
    ndiv = 6;
    wait_tone(search_cycles());
    wait_cycles(1000);
    range_high = 1'b0;
    arm_settle();
    wait_cycles(8);
    check(done === 1'b0, "DONE high after the range change");
    finish_search();

    restart("RANGE changed after DONE", 1'b1, 6);

    $display("cases = %0d", cases);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
