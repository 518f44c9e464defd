// Reset unknowns testbench

`timescale 1ns / 1ps

module reset_unknowns_tb;

  localparam int OUTPUT_BITS = 35;

  logic        clk = 1'b0;
  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        lock = 1'bx;
  logic        miss = 1'bx;
  logic        late = 1'bx;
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

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] ever_unknown = '0;
  int                     checks = 0;
  int                     input_mode = 0;

  bacrys_ctrl dut (.*);

  assign outputs = {prdata, pready, band, pol, trim, qsel, cp_en, park, rearm, fb_hold,
                    inj_en, smp_en, gate_en, locked, lor, cal_fail, calibrated};

  // Run the logic clock at 100 MHz and the reference at 199 MHz, so their phases drift
  always #5.0 clk = !clk;
  always #2.5126 ref_clk = !ref_clk;

  // Drive the asynchronous inputs as unknown, low, high or toggling off the clocks
  always #3.7 begin
    case (input_mode)
      0: {lock, miss, late} = 3'bxxx;
      1: {lock, miss, late} = 3'b000;
      2: {lock, miss, late} = 3'b111;
      default: {lock, miss, late} = 3'($urandom % 8);
    endcase
  end

  // Name an output bit, counted from the least significant end of the output vector
  function automatic string bit_name(input int index);
    string names[19] = '{"calibrated", "cal_fail", "lor", "locked", "gate_en", "smp_en", "inj_en",
                         "fb_hold", "rearm", "park", "cp_en", "qsel", "trim", "trim", "trim", "trim",
                         "pol", "band", "pready"};
    if (index >= 19) return $sformatf("prdata[%0d]", index - 19);
    if (index >= 12 && index <= 15) return $sformatf("trim[%0d]", index - 12);
    return names[index];
  endfunction

  // Record every output bit that is X or Z
  task automatic check_outputs(input string label);
    checks++;
    for (int i = 0; i < OUTPUT_BITS; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        if (!ever_unknown[i]) $display("  unknown output %s (%s) at %0.1f ns", bit_name(i), label, $realtime);
        ever_unknown[i] = 1'b1;
      end
    end
  endtask

  task automatic apb_read(input logic [5:0] address);
    @(negedge clk);
    psel  = 1'b1;
    paddr = address;
    @(negedge clk);
    penable = 1'b1;
    @(negedge clk);
    check_outputs("register read");
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  // Reset with one input mode, then check inside reset, through BIAS and, for known inputs, later
  task automatic run_case(input int mode, input string name);
    $display("reset case: %s", name);
    input_mode = mode;
    rst_n = 1'b0;
    #73;
    for (int i = 0; i < 5; i++) begin
      #7.3;
      check_outputs({name, ", in reset"});
    end
    #1.9 rst_n = 1'b1;
    for (int i = 0; i < 15; i++) begin
      #10;
      check_outputs({name, ", in BIAS"});
    end
    if (mode != 0) begin
      for (int i = 0; i < 300; i++) begin
        #10;
        check_outputs({name, ", after BIAS"});
      end
      for (int a = 0; a < 6; a++) apb_read(6'(a * 4));
    end
  endtask

  initial begin
    $display("reset test: bacrys_ctrl with clk and ref_clk running");
    run_case(0, "inputs unknown");
    run_case(1, "inputs low");
    run_case(2, "inputs high");
    run_case(3, "inputs toggling");
    run_case(0, "inputs unknown again");
    $display("reset test: %0d checks of %0d output bits", checks, OUTPUT_BITS);
    $display("reset_unknowns = %0d", $countones(ever_unknown));
    $display("reset test finished");
    $finish;
  end

  // Stop a run that hangs
  initial begin
    #100000;
    $display("reset test: time limit reached");
    $fatal(1);
  end

endmodule
