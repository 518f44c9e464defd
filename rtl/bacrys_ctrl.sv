// Bacrys control logic

`timescale 1ns / 1ps

module bacrys_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ref_clk,
    input  logic        lock,
    input  logic        miss,
    input  logic        late,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,
    output logic        band,
    output logic        pol,
    output logic [3:0]  trim,
    output logic        qsel,
    output logic        cp_en,
    output logic        park,
    output logic        rearm,
    output logic        fb_hold,
    output logic        inj_en,
    output logic        smp_en,
    output logic        gate_en,
    output logic        locked,
    output logic        lor,
    output logic        cal_fail,
    output logic        calibrated
);

  logic       rst_sync_n;
  logic       prescale_msb;
  logic       prescale_sync;
  logic       lock_sync;
  logic       miss_sync;
  logic       late_sync;
  logic       read_toggle;
  logic       read_sync;
  logic       read_previous;
  logic       read_event;
  logic       inj_allow;
  logic       smp_skip;
  logic       ref_rise;
  logic       ref_stopped;
  logic       ref_back;
  logic       loss_entry;

  logic [3:0] state_code;
  logic [7:0] band_count;
  logic       inj_on;
  logic       track_on;
  logic       smp_trim;

  logic       enable;
  logic       keep_gate;
  logic       force_band_en;
  logic       force_band;
  logic       force_code_en;
  logic       force_qsel;
  logic [6:0] force_code;
  logic [7:0] half_period;

  logic       search_run;
  logic       band_switched;
  logic       search_start;
  logic       search_done;
  logic       search_fail;
  logic       search_qsel;
  logic [6:0] search_code;
  logic       half_valid;
  logic [7:0] half_measured;
  logic       track_qsel;
  logic [6:0] track_code;
  logic [6:0] code;
  logic       qsel_next;

  // Reset and input synchronisers
  bacrys_reset_sync reset_sync (
      .clk       (clk),
      .rst_n     (rst_n),
      .rst_sync_n(rst_sync_n)
  );

  bacrys_sync prescale_in (.clk(clk), .rst_n(rst_sync_n), .d(prescale_msb), .q(prescale_sync));
  bacrys_sync lock_in     (.clk(clk), .rst_n(rst_sync_n), .d(lock),         .q(lock_sync));
  bacrys_sync miss_in     (.clk(clk), .rst_n(rst_sync_n), .d(miss),         .q(miss_sync));
  bacrys_sync late_in     (.clk(clk), .rst_n(rst_sync_n), .d(late),         .q(late_sync));
  bacrys_sync read_in     (.clk(clk), .rst_n(rst_sync_n), .d(read_toggle),  .q(read_sync));

  // Reference domain
  bacrys_ref_domain ref_domain (
      .ref_clk     (ref_clk),
      .rst_n       (rst_n),
      .inj_on      (inj_on),
      .track_on    (track_on),
      .prescale_msb(prescale_msb),
      .inj_allow   (inj_allow),
      .smp_skip    (smp_skip),
      .read_toggle (read_toggle)
  );

  bacrys_ref_monitor monitor (
      .clk          (clk),
      .rst_n        (rst_sync_n),
      .prescale_sync(prescale_sync),
      .restart      (loss_entry),
      .ref_rise     (ref_rise),
      .ref_stopped  (ref_stopped),
      .ref_back     (ref_back)
  );

  // A skipped pulse's reading, one per toggle
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) read_previous <= 1'b0;
    else read_previous <= read_sync;
  end

  assign read_event = read_sync ^ read_previous;

  // Sequencer
  bacrys_seq seq (
      .clk          (clk),
      .rst_n        (rst_sync_n),
      .enable       (enable),
      .keep_gate    (keep_gate),
      .force_band_en(force_band_en),
      .force_band   (force_band),
      .ref_rise     (ref_rise),
      .ref_stopped  (ref_stopped),
      .ref_back     (ref_back),
      .lock_sync    (lock_sync),
      .miss_sync    (miss_sync),
      .search_done  (search_done),
      .search_fail  (search_fail),
      .state_code   (state_code),
      .search_start (search_start),
      .loss_entry   (loss_entry),
      .band_count   (band_count),
      .band         (band),
      .band_switched(band_switched),
      .cp_en        (cp_en),
      .park         (park),
      .fb_hold      (fb_hold),
      .rearm        (rearm),
      .inj_on       (inj_on),
      .track_on     (track_on),
      .smp_trim     (smp_trim),
      .gate_en      (gate_en),
      .locked       (locked),
      .lor          (lor),
      .cal_fail     (cal_fail),
      .calibrated   (calibrated)
  );

  // Trim search and tracking
  assign search_run = (state_code == bacrys_pkg::ST_TRIM);

  bacrys_search search (
      .clk          (clk),
      .rst_n        (rst_sync_n),
      .run          (search_run),
      .start        (search_start),
      .late_sync    (late_sync),
      .force_en     (force_code_en),
      .force_qsel   (force_qsel),
      .force_code   (force_code),
      .half_period  (half_period),
      .measure_half (!band_switched),
      .done         (search_done),
      .fail         (search_fail),
      .qsel         (search_qsel),
      .code         (search_code),
      .half_valid   (half_valid),
      .half_measured(half_measured)
  );

  bacrys_track track (
      .clk        (clk),
      .rst_n      (rst_sync_n),
      .load       (search_done && !search_fail),
      .load_qsel  (search_qsel),
      .load_code  (search_code),
      .run        (track_on && !force_code_en),
      .read_event (read_event),
      .late_sync  (late_sync),
      .half_period(half_period),
      .qsel       (track_qsel),
      .code       (track_code)
  );

  assign code      = search_run ? search_code : track_code;
  assign qsel_next = search_run ? search_qsel : track_qsel;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) qsel <= 1'b0;
    else qsel <= qsel_next;
  end

  bacrys_sigma_delta modulator (
      .clk  (clk),
      .rst_n(rst_sync_n),
      .code (code),
      .trim (trim)
  );

  // Registers
  bacrys_regs regs (
      .clk          (clk),
      .rst_n        (rst_sync_n),
      .psel         (psel),
      .penable      (penable),
      .pwrite       (pwrite),
      .paddr        (paddr),
      .pwdata       (pwdata),
      .prdata       (prdata),
      .pready       (pready),
      .state_code   (state_code),
      .locked       (locked),
      .lor          (lor),
      .cal_fail     (cal_fail),
      .calibrated   (calibrated),
      .band         (band),
      .qsel         (qsel),
      .code         (code),
      .trim         (trim),
      .band_count   (band_count),
      .half_valid   (half_valid),
      .half_measured(half_measured),
      .enable       (enable),
      .keep_gate    (keep_gate),
      .force_band_en(force_band_en),
      .force_band   (force_band),
      .force_code_en(force_code_en),
      .force_qsel   (force_qsel),
      .force_code   (force_code),
      .half_period  (half_period)
  );

  // Pulse gating. Enable waits for the reference domain, and disable acts at once.
  assign inj_en = inj_on && inj_allow;
  assign smp_en = smp_trim || (track_on && smp_skip);
  assign pol    = !band;

endmodule
