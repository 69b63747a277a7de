`timescale 1ns / 1fs

// Model testbench: taufbsd_model with the calibration logic, run by plusargs
module taufbsd_top;

  parameter int COUNT_LEN = 8192;

  logic       clk = 1'b0;
  logic       reset = 1'b0;
  logic       cal_en = 1'b0;
  logic       dout;
  logic       rcm_trip;
  logic [5:0] trim;
  logic [5:0] trim_code;
  logic [2:0] rc;
  logic       calsh;
  logic       intrst;
  logic       rcm_run;
  logic       rcm_dir;
  logic       cal_done;

  taufbsd_model model (
      .clk(clk),
      .trim(trim),
      .rc(rc),
      .calsh(calsh),
      .intrst(intrst),
      .rcm_run(rcm_run),
      .rcm_dir(rcm_dir),
      .dout(dout),
      .rcm_trip(rcm_trip)
  );

  taufbsd_cal #(.COUNT_LEN(COUNT_LEN)) calibration (
      .clk(clk),
      .reset(reset),
      .cal_en(cal_en),
      .dout(dout),
      .rcm_trip(rcm_trip),
      .trim(trim),
      .trim_code(trim_code),
      .rc(rc),
      .calsh(calsh),
      .intrst(intrst),
      .rcm_run(rcm_run),
      .rcm_dir(rcm_dir),
      .cal_done(cal_done)
  );

  // Run settings
  string  parameter_path, bits_path;
  integer samples;
  integer after_done = -1;
  real    reset_end = 4.5;  // clock periods from t = 0
  real    cal_rise = -1.0;
  real    cal_fall = -1.0;
  real    period;           // ns
  integer bits_file;

  // Clock with rising edges at (k + 1/4) T, so dout is steady at k T
  initial begin
    wait (period > 0.0);
    #(period / 4.0);
    forever begin
      clk = 1'b1;
      #(period / 2.0);
      clk = 1'b0;
      #(period / 2.0);
    end
  end

  // Settings, then reset and cal_en
  initial begin
    if (!$value$plusargs("params=%s", parameter_path)) $fatal(1, "no +params=FILE");
    if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "no +bits=FILE");
    if (!$value$plusargs("samples=%d", samples) || samples < 1) $fatal(1, "no +samples=N");
    void'($value$plusargs("after_done=%d", after_done));
    void'($value$plusargs("reset_end=%f", reset_end));
    void'($value$plusargs("cal_rise=%f", cal_rise));
    void'($value$plusargs("cal_fall=%f", cal_fall));
    void'($value$plusargs("seed=%d", model.noise_seed));
    void'($value$plusargs("dc=%f", model.source_dc));
    void'($value$plusargs("amplitude=%f", model.source_amplitude));
    void'($value$plusargs("frequency=%f", model.source_frequency));
    void'($value$plusargs("phase=%f", model.source_phase));
    model.load_parameters(parameter_path);
    reset = 1'b1;

    // Echoed, so the runner sees each setting as it was read
    $display("summary setting_seed %0d", model.noise_seed);
    $display("summary setting_reset_end %.17g", reset_end);
    $display("summary setting_dc %.17g", model.source_dc);
    $display("summary setting_amplitude %.17g", model.source_amplitude);
    $display("summary setting_frequency %.17g", model.source_frequency);
    $display("summary setting_phase %.17g", model.source_phase);
    $display("summary setting_cal_rise %.17g", cal_rise);
    $display("summary setting_cal_fall %.17g", cal_fall);
    $display("summary setting_after_done %0d", after_done);
    bits_file = $fopen(bits_path, "w");
    if (bits_file == 0) $fatal(1, "cannot write %s", bits_path);
    period = 1.0e9 / model.fclk;

    fork
      begin
        #(reset_end * period);
        reset = 1'b0;
      end
      if (cal_rise >= 0.0) begin
        #(cal_rise * period);
        cal_en = 1'b1;
        $display("event cal_en 1 %.4f", $realtime);
      end
      if (cal_fall >= 0.0) begin
        #(cal_fall * period);
        cal_en = 1'b0;
        $display("event cal_en 0 %.4f", $realtime);
      end
    join
  end

  // dout once a period, as the transistor benches sample it
  integer sample = 0;
  integer done_sample = -1;

  initial begin
    wait (period > 0.0);
    forever begin
      $fwrite(bits_file, "%b", dout);
      sample++;
      if (cal_done === 1'b1 && done_sample < 0) begin
        done_sample = sample;
        model.x2_sum = 0.0;
        model.x2_count = 0;
      end
      if (sample == samples || (after_done >= 0 && done_sample >= 0 && sample - done_sample == after_done)) begin
        $fwrite(bits_file, "\n");
        $fclose(bits_file);
        $display("summary samples %0d", sample);
        $display("summary x1_peak %.6g", model.x1_peak);
        $display("summary x2_peak %.6g", model.x2_peak);
        if (model.x2_count > 0) $display("summary x2_mean %.6g", model.x2_sum / model.x2_count);
        $finish;
      end
      #(period);
    end
  end

  // Events, with the time in ns
  always @(rc) if (!$isunknown(rc)) $display("event rc %0d %.4f", rc, $realtime);
  always @(trim_code) if (!$isunknown(trim_code)) $display("event trim_code %0d %.4f", $signed(trim_code), $realtime);
  always @(calsh) if (!$isunknown(calsh)) $display("event calsh %0d %.4f", calsh, $realtime);
  always @(cal_done) if (!$isunknown(cal_done)) $display("event cal_done %0d %.4f", cal_done, $realtime);

  integer rcm_edges = 0;
  always @(posedge clk) begin
    if (rcm_run && !rcm_trip) rcm_edges++;
    if (!rcm_run) rcm_edges = 0;
  end
  always @(posedge rcm_trip) $display("event rcm_count %0d %.4f", rcm_edges, $realtime);

endmodule
