// Reference prescaler and pulse skipping

`timescale 1ns / 1ps

module bacrys_ref_domain (
    input  logic ref_clk,
    input  logic rst_n,
    input  logic inj_on,
    input  logic track_on,
    output logic prescale_msb,
    output logic inj_allow,
    output logic smp_skip,
    output logic read_toggle
);

  logic       ref_rst_n;
  logic       inj_on_ref;
  logic       track_on_ref;
  logic [5:0] count;
  logic       skip_next;

  bacrys_reset_sync reset_sync (
      .clk       (ref_clk),
      .rst_n     (rst_n),
      .rst_sync_n(ref_rst_n)
  );

  bacrys_sync inj_sync (
      .clk  (ref_clk),
      .rst_n(ref_rst_n),
      .d    (inj_on),
      .q    (inj_on_ref)
  );

  bacrys_sync track_sync (
      .clk  (ref_clk),
      .rst_n(ref_rst_n),
      .d    (track_on),
      .q    (track_on_ref)
  );

  // Skip one pulse in 64 while tracking
  assign skip_next    = track_on_ref && (count == 6'd63);
  assign prescale_msb = count[2];

  // Toggle the read request three cycles after the skipped one, so the sampler has settled
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      count       <= 6'd0;
      inj_allow   <= 1'b0;
      smp_skip    <= 1'b0;
      read_toggle <= 1'b0;
    end else begin
      count     <= count + 6'd1;
      inj_allow <= inj_on_ref && !skip_next;
      smp_skip  <= skip_next;
      if (track_on_ref && count == 6'd3) read_toggle <= !read_toggle;
    end
  end

endmodule
