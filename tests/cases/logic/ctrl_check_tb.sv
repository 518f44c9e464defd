// Control logic self-checking testbench

`timescale 1ns / 1ps

module ctrl_check_tb;

  import bacrys_pkg::*;

  // Scenario, set by each case
  real f_ref_mhz;
  real band_low[2];
  real band_high[2];
  real half_true;
  real zero_pos;
  real zero_rate;
  bit  ref_on;
  bit  force_unlock;

  // Logic ports
  logic        clk = 1'b0;
  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        lock = 1'b0;
  logic        miss = 1'b0;
  logic        late = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [5:0]  paddr = 6'd0;
  logic [15:0] pwdata = 16'd0;
  logic [15:0] prdata;
  logic        pready;
  logic        band;
  logic        pol;
  logic [3:0]  trim;
  logic        qsel;
  logic        cp_en;
  logic        park;
  logic        rearm;
  logic        fb_hold;
  logic        inj_en;
  logic        smp_en;
  logic        gate_en;
  logic        locked;
  logic        lor;
  logic        cal_fail;
  logic        calibrated;

  // Behavioural oscillator, loop and sampler
  real     f_vco = 6.2;
  real     position = 0.0;
  realtime closed_since = 0.0;
  realtime last_ref_edge = 0.0;
  logic    previous_band = 1'b0;

  int      failures = 0;
  int      case_count = 0;
  bit      saw_band;
  int      locked_ref_cycles;
  int      skipped_pulses;
  int      bad_samples;

  bacrys_ctrl dut (.*);

  function automatic real wrap(input real value, input real period);
    return value - period * $floor(value / period);
  endfunction

  // Null against the restoring zero, in codes, folded into (-H, H]
  function automatic real null_error();
    real folded;
    folded = wrap(position - zero_pos, 2.0 * half_true);
    if (folded > half_true) folded = folded - 2.0 * half_true;
    return folded;
  endfunction

  function automatic bit ref_running();
    return ($realtime - last_ref_edge) < 1000.0 / f_ref_mhz * 1.6;
  endfunction

  task automatic expect_true(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("  FAIL: %s (at %0.3f us)", what, $realtime / 1000.0);
    end
  endtask

  // Logic clock at f_vco / 64
  initial forever #(32.0 / f_vco) clk = !clk;

  // Reference, which a case can stop
  initial begin
    forever begin
      if (ref_on) begin
        #(500.0 / f_ref_mhz) ref_clk = !ref_clk;
      end else begin
        ref_clk = 1'b0;
        #1.0;
      end
    end
  end

  // Sample the tank at the pulses that have the sampler enabled
  always @(posedge ref_clk) begin
    real folded;
    last_ref_edge = $realtime;
    folded = wrap(position - zero_pos, 2.0 * half_true);
    if (smp_en) late <= #0.4 (folded > 0.0 && folded < half_true);
    if (locked) begin
      locked_ref_cycles++;
      if (smp_en && !inj_en) skipped_pulses++;
      if (smp_en && inj_en) bad_samples++;
    end
    if (dut.state_code == ST_TRIM && (inj_en || !smp_en)) bad_samples++;
  end

  // Tracking loop, lock flag and missing-edge latch
  always @(posedge clk) begin
    real dt;
    real mid;
    real target;
    real aim;
    bit  closed;
    bit  reachable;

    dt     = 64.0 / f_vco;
    target = 32.0 * f_ref_mhz / 1000.0;
    mid    = (band_low[band] + band_high[band]) / 2.0;
    if (band != previous_band) begin
      f_vco = f_vco + mid - (band_low[previous_band] + band_high[previous_band]) / 2.0;
      previous_band = band;
    end

    if (!fb_hold && !ref_running()) miss <= 1'b1;
    else if (rearm) miss <= 1'b0;

    closed    = cp_en && !fb_hold && !miss && ref_running();
    reachable = (target >= band_low[band]) && (target <= band_high[band]);
    aim       = (target < band_low[band]) ? band_low[band] :
                (target > band_high[band]) ? band_high[band] : target;
    if (park) f_vco = f_vco + (mid - f_vco) * dt / 50.0;
    else if (closed) f_vco = f_vco + (aim - f_vco) * dt / 100.0;

    if (!closed) closed_since = $realtime;
    lock <= closed && reachable && ($realtime - closed_since > 250.0) && !force_unlock;

    // A higher code and the Q retiming both move the null earlier, as in the loop model
    position = position - (qsel * half_true + real'(trim) + position) * dt / 80.0;
    zero_pos = zero_pos + zero_rate * dt / 1000.0;

    if (dut.state_code == ST_BAND) saw_band = 1'b1;
  end

  task automatic apb_write(input logic [5:0] address, input logic [15:0] data);
    @(negedge clk);
    psel   = 1'b1;
    pwrite = 1'b1;
    paddr  = address;
    pwdata = data;
    @(negedge clk);
    penable = 1'b1;
    @(negedge clk);
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic apb_read(input logic [5:0] address, output logic [15:0] data);
    @(negedge clk);
    psel  = 1'b1;
    paddr = address;
    @(negedge clk);
    penable = 1'b1;
    @(negedge clk);
    data    = prdata;
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  // Typical bands, 200 MHz, zero at a given code
  task automatic scenario(input real reference_mhz, input real zero);
    f_ref_mhz    = reference_mhz;
    band_low[0]  = 6.034;
    band_high[0] = 6.351;
    band_low[1]  = 6.257;
    band_high[1] = 6.563;
    half_true    = 13.3;
    zero_pos     = zero;
    zero_rate    = 0.0;
    ref_on       = 1'b1;
    force_unlock = 1'b0;
  endtask

  task automatic start_case(input string name);
    case_count++;
    $display("case %0d: %s", case_count, name);
    rst_n = 1'b0;
    #200;
    f_vco    = (band_low[0] + band_high[0]) / 2.0;
    position = 0.0;
    saw_band = 1'b0;
    #13.7 rst_n = 1'b1;
  endtask

  // Wait for the gate to open, or give up after a limit in microseconds
  task automatic wait_gate(input real limit_us, output real took_us);
    realtime begin_time;
    begin_time = $realtime;
    while (!gate_en && ($realtime - begin_time) < limit_us * 1000.0) #10;
    took_us = ($realtime - begin_time) / 1000.0;
  endtask

  task automatic wait_us(input real time_us);
    #(time_us * 1000.0);
  endtask

  task automatic check_lock(input string name, input real limit_us, input logic expect_band);
    real took;
    wait_gate(limit_us + 1.0, took);
    $display("  %s: gate open after %0.2f us, band %0d, qsel %0d, code %0.3f, null error %0.3f codes",
             name, took, band, qsel, dut.code / 8.0, null_error());
    expect_true(gate_en && took <= limit_us, $sformatf("%s: gate open within %0.1f us", name, limit_us));
    wait_us(0.3);
    expect_true(locked && !cal_fail && inj_en !== 1'bx, $sformatf("%s: LOCKED", name));
    expect_true(band == expect_band, $sformatf("%s: band %0d", name, expect_band));
    expect_true(pol == !band, $sformatf("%s: pol is the inverse of band", name));
    expect_true(null_error() <= 0.34 && null_error() >= -0.34, $sformatf("%s: null within 2 ps", name));
  endtask

  task automatic drop_reference(input real gap_us);
    ref_on = 1'b0;
    wait_us(gap_us);
    ref_on = 1'b1;
  endtask

  real         took;
  logic [15:0] value;
  logic [6:0]  held_code;
  logic        held_band;
  logic        held_qsel;
  real         zero_list[7] = '{0.3, 1.0, 6.6, 13.0, 20.0, 25.9, 12.3};

  initial begin
    $display("check: bacrys_ctrl against a behavioural oscillator, PFD and sampler");

    // Lock at both reference ends
    scenario(200.0, 4.3);
    start_case("lock at 200 MHz");
    check_lock("200 MHz", 8.0, 1'b1);
    locked_ref_cycles = 0;
    skipped_pulses = 0;
    bad_samples = 0;
    wait_us(64 * 5.0 * 10 / 1000.0 + 0.01);
    $display("  skipped pulses %0d in %0d locked reference cycles", skipped_pulses, locked_ref_cycles);
    expect_true(skipped_pulses >= 9 && skipped_pulses <= 11, "one pulse in 64 skipped in LOCKED");
    expect_true(bad_samples == 0, "sampler only on skipped pulses, injection off in TRIM");

    scenario(192.0, 11.7);
    start_case("lock at 192 MHz");
    check_lock("192 MHz", 8.0, 1'b0);

    // Zero across a whole period
    foreach (zero_list[i]) begin
      scenario(200.0, zero_list[i]);
      start_case($sformatf("zero at %0.1f codes", zero_list[i]));
      check_lock($sformatf("zero %0.1f", zero_list[i]), 8.0, 1'b1);
    end

    // The last zero lies where the top of the I half and the bottom of the Q half both reach it,
    // so TRIM measured the half-period
    apb_read(6'h0C, value);
    $display("  half-period measured %0.3f codes, true %0.3f", value / 8.0, half_true);
    expect_true(value >= 16'd104 && value <= 16'd109, "half-period measured within 0.4 codes");

    // Written half-period of 13.0 steps, which moves the first trial to code 1.0
    scenario(200.0, 26.0);
    half_true = 13.0;
    start_case("written half-period");
    wait_us(0.05);
    apb_write(6'h0C, 16'd104);
    wait_us(1.5);
    expect_true(dut.state_code == ST_TRIM && dut.code == 7'd8 && qsel, "first trial at code 1.0 in the Q half");
    check_lock("half-period 13.0", 8.0, 1'b1);

    // Band 0 picked by the count but short of the target
    scenario(194.0, 8.0);
    band_low[0]  = 6.05;
    band_high[0] = 6.20;
    band_low[1]  = 6.15;
    band_high[1] = 6.50;
    start_case("wrong band first");
    check_lock("wrong band", 8.0, 1'b1);

    // Reference far below both bands
    scenario(170.0, 8.0);
    start_case("reference outside both bands");
    wait_us(3.0);
    expect_true(cal_fail && !inj_en && !gate_en && !locked, "cal_fail by the band count");

    // Reference just below both bands
    scenario(186.0, 8.0);
    start_case("no band locks");
    wait_us(8.0);
    expect_true(cal_fail && !inj_en && !gate_en && !locked, "cal_fail after both bands");

    // Retry by clearing and setting the enable bit
    f_ref_mhz = 200.0;
    apb_write(6'h00, 16'h0000);
    wait_us(1.0);
    expect_true(dut.state_code == ST_BIAS && !cal_fail && park && fb_hold && !cp_en, "disabled in BIAS");
    apb_write(6'h00, 16'h0001);
    check_lock("after the retry", 8.0, 1'b1);

    // Sampler stuck, so the search finds no lock point
    scenario(200.0, 8.0);
    half_true = 100.0;
    zero_pos  = 60.0;
    start_case("no lock point");
    wait_us(8.0);
    expect_true(cal_fail && !inj_en && !gate_en, "cal_fail when the search ends at a range end");

    // Long loss in LOCKED, then relock from the held band and code
    scenario(200.0, 9.1);
    start_case("loss of reference in LOCKED");
    check_lock("first lock", 8.0, 1'b1);
    saw_band  = 1'b0;
    held_code = dut.code;
    held_band = band;
    held_qsel = qsel;
    ref_on = 1'b0;
    wait_us(0.5);
    expect_true(lor && !inj_en && !cp_en && !gate_en && calibrated && !locked,
                "loss: lor, injection off, pump off, gate shut, calibrated");
    wait_us(9.5);
    ref_on = 1'b1;
    wait_gate(3.0, took);
    $display("  relock: gate open %0.2f us after the reference returned", took);
    expect_true(took <= 2.0, "relock within 2 us");
    expect_true(!saw_band, "relock without a band search");
    expect_true(band == held_band && dut.code == held_code && qsel == held_qsel, "band and code held");
    wait_us(0.2);
    expect_true(locked && !lor && calibrated, "LOCKED again with lor cleared");

    // Second dropout during the relock
    scenario(200.0, 9.1);
    start_case("double dropout");
    check_lock("first lock", 8.0, 1'b1);
    saw_band = 1'b0;
    drop_reference(1.0);
    wait_us(0.4);
    expect_true(dut.state_code == ST_ACQ, "second gap lands in ACQ");
    drop_reference(1.0);
    wait_gate(3.0, took);
    $display("  relock: gate open %0.2f us after the second return", took);
    expect_true(took <= 2.0, "relock within 2 us after a double dropout");
    expect_true(!saw_band, "double dropout relocks without a band search");

    // Gaps before the first lock
    scenario(200.0, 3.3);
    start_case("150 ns gap in TRIM");
    wait_us(2.5);
    expect_true(dut.state_code == ST_TRIM, "in TRIM before the gap");
    saw_band = 1'b0;
    drop_reference(0.15);
    wait_us(0.2);
    expect_true(saw_band || dut.state_code == ST_LOSS, "restart at BAND");
    check_lock("after the gap", 8.0, 1'b1);

    scenario(200.0, 3.3);
    start_case("30 ns gaps in TRIM and LOCKED");
    wait_us(2.5);
    drop_reference(0.03);
    wait_us(0.1);
    expect_true(dut.state_code == ST_TRIM && !lor, "30 ns gap in TRIM is not a loss");
    check_lock("with a slip in TRIM", 8.0, 1'b1);
    drop_reference(0.03);
    wait_us(0.1);
    expect_true(lor && !locked, "30 ns gap in LOCKED sets lor");
    wait_gate(3.0, took);
    expect_true(gate_en && took <= 2.0, "relock after a 30 ns gap");

    // Loss of phase lock in LOCKED
    scenario(200.0, 5.0);
    start_case("loss of phase lock in LOCKED");
    check_lock("first lock", 8.0, 1'b1);
    saw_band = 1'b0;
    force_unlock = 1'b1;
    wait_us(0.5);
    expect_true(saw_band && !locked && !gate_en && !calibrated, "unlock restarts at BAND");
    force_unlock = 1'b0;
    check_lock("after unlock", 8.0, 1'b1);

    // Gate kept open through a loss
    scenario(200.0, 5.0);
    start_case("gate kept open on loss");
    wait_us(0.05);
    apb_write(6'h00, 16'h0003);
    check_lock("first lock", 8.0, 1'b1);
    ref_on = 1'b0;
    wait_us(1.0);
    expect_true(gate_en && lor && !inj_en, "gate open, injection off");
    ref_on = 1'b1;
    wait_us(2.0);
    expect_true(gate_en && locked, "gate stayed open through the relock");

    // Forced band and code, register reads
    scenario(200.0, 7.8);
    start_case("forced band and code");
    wait_us(0.05);
    apb_write(6'h00, {3'd0, 7'd44, 1'b1, 1'b1, 1'b1, 1'b1, 1'b0, 1'b1});
    check_lock("forced", 8.0, 1'b1);
    expect_true(dut.code == 7'd44 && qsel, "forced code and qsel");
    apb_read(6'h04, value);
    expect_true(value[3:0] == 4'd6 && value[4] && value[8], "STATUS reads LOCKED, band 1");
    apb_read(6'h0C, value);
    expect_true(value == 16'd106, "HALF reads its reset value");

    // Slow drift of the zero, tracked in LOCKED
    scenario(200.0, 9.1);
    start_case("drift of 8 ps");
    check_lock("first lock", 8.0, 1'b1);
    zero_rate = 1.33 / 250.0;
    wait_us(250.0);
    zero_rate = 0.0;
    wait_us(60.0);
    $display("  after drift: code %0.3f, null error %0.3f codes", dut.code / 8.0, null_error());
    expect_true(null_error() <= 0.5 && null_error() >= -0.5, "drift tracked within 3 ps");

    // Drift past the range end, which flips the retiming bit
    scenario(200.0, 12.7);
    start_case("drift past the range end");
    check_lock("first lock", 8.0, 1'b1);
    held_qsel = qsel;
    zero_rate = -1.6 / 300.0;
    wait_us(300.0);
    zero_rate = 0.0;
    wait_us(60.0);
    $display("  after drift: qsel %0d, code %0.3f, null error %0.3f codes", qsel, dut.code / 8.0,
             null_error());
    expect_true(qsel != held_qsel, "retiming bit flipped at the range end");
    expect_true(null_error() <= 0.5 && null_error() >= -0.5, "null kept through the flip");

    $display("check: %0d cases", case_count);
    $display("check_failures = %0d", failures);
    $display("check finished");
    $finish;
  end

endmodule
