`timescale 1ns / 1fs

// Real-number model of the modulator core (integ1, integ2, quant, dac and
// rcmeter) with the block parameters of one corner and mismatch sample. Both
// integrators are linear between clock edges, so we step each of the 16
// substeps of a clock exactly, by the matrix exponential of the half-circuit
// equations, which stays stable with OTA poles far above the substep rate.
// The comparator, the register, the DAC timing and the rcmeter act once a clock.

module taufbsd_model (
    input  logic       clk,
    input  logic [5:0] trim,
    input  logic [2:0] rc,
    input  logic       calsh,
    input  logic       intrst,
    input  logic       rcm_run,
    input  logic       rcm_dir,
    output logic       dout,
    output logic       rcm_trip
);

  localparam int SUBSTEPS = 16;
  localparam int STATES   = 4;  // q1, x1, q2, x2
  localparam int INPUTS   = 4;  // vin, vdac, ieq, vos
  localparam int ORDER    = STATES + INPUTS;
  localparam real PI      = 3.14159265358979;

  // Parameter file, SI units, resistances and capacitances a side
  real fclk, vref, vcm;
  real r_in_conv, r_in_cal, r_dac1, r_g, r_21, r_dac2;
  real c1[0:7], c2[0:7], cd[0:7];
  real ota1_gain, ota1_ugf, ota2_gain, ota2_ugf, ota1_vos;
  real offset_mv[0:63];
  real comp_vos, comp_delay, dac_delay, rcm_tau, rcm_vos, noise;

  // Bench source, set by the testbench: differential open-circuit voltage
  // source_dc + source_amplitude sin(2 pi source_frequency t + source_phase)
  real    source_dc = 0.0;
  real    source_amplitude = 0.0;
  real    source_frequency = 0.0;
  real    source_phase = 0.0;  // degrees
  integer noise_seed = 1;

  // Differential state: q1 = x1 + vg1 is the voltage across C1, q2 the charge
  // on the second virtual ground over C2, x1 and x2 the OTA outputs
  real q1 = 0.0, x1 = 0.0, q2 = 0.0, x2 = 0.0;
  real x1_peak = 0.0, x2_peak = 0.0;

  // Time average of x2, which drives Rg, cleared by the testbench
  real    x2_sum = 0.0;
  longint x2_count = 0;

  // Coefficients of the present rc code, mode and trim code
  real r_in, c1_now, c2_now, share, ota1_tau, ota2_tau, ieq;

  // 1 when Rg's far end is on x2, 0 during calsh, when it is on csh
  real x2_to_rg;
  int  mode_rc = -1, mode_calsh = -1, mode_trim = -1;

  // Step of each substep length: columns q1, x1, q2, x2, vin, vdac, then the
  // constant drive of ieq and vos
  localparam int WHOLE = 0, BEFORE = 1, AFTER = 2;
  real step[0:2][0:STATES-1][0:6];
  real whole[0:STATES-1][0:6];

  // Timing, and the DAC level before and after its edge in a cycle
  real period, substep, split_time;
  int  split_index;
  real dac_early, dac_late;

  // KCL at both virtual grounds, differential, with each OTA a single pole
  // x = A / (1 + s tau) (vg - vos). Rdac1, Rg and the capacitive DAC are
  // crossed in the circuit, so they enter with a minus sign.
  task automatic derivatives(input real q1, x1, q2, x2, vin, vdac, i_eq, vos,
                             output real dq1, dx1, dq2, dx2);
    real vg1, vg2;
    vg1 = q1 - x1;
    vg2 = (q2 - x2 - share * vdac) / (1.0 + share);
    dq1 = ((vin - vg1) / r_in - (vdac + vg1) / r_dac1 - (x2 * x2_to_rg + vg1) / r_g + i_eq) / c1_now;
    dx1 = (ota1_gain * (vg1 - vos) - x1) / ota1_tau;
    dq2 = ((x1 - vg2) / r_21 - (vdac + vg2) / r_dac2) / c2_now;
    dx2 = (ota2_gain * vg2 - x2) / ota2_tau;
  endtask

  // Offset current at the first virtual ground
  //
  // The table holds the conversion offset V(c) of each trim code as an ideal
  // modulator would read it, so at zero input the DC balance of the first
  // integrator with x2 = 0 and vg1 = vos is
  //   V(c) / r_dac1 = ieq(c) - vos (1/r_in_conv + 1/r_dac1 + 1/r_g).
  // We solve it for ieq, which holds the trim current and every resistor and
  // DAC mismatch and is the same in both modes. During calsh the OTA offset
  // then drives vos / r_in_cal instead of vos / r_in_conv, which is the whole
  // difference between the offset the search nulls and the one conversion
  // sees, beside the comparator offset that x2's mean carries through Rg in
  // conversion only.
  function automatic real offset_current(input int code);
    return offset_mv[code] * 1.0e-3 / r_dac1 + ota1_vos * (1.0 / r_in_conv + 1.0 / r_dac1 + 1.0 / r_g);
  endfunction

  // Parameter file, in the order that model/model.py writes it
  integer parameter_file;

  function automatic real read_value(input string expected);
    string name;
    real value;
    integer count;
    count = $fscanf(parameter_file, "%s %f\n", name, value);
    if (count != 2 || name != expected)
      $fatal(1, "model parameters: expected %s, read '%s' (%0d fields)", expected, name, count);
    return value;
  endfunction

  // Icarus drops outputs of automatic tasks into array elements, so every
  // value is returned by a function.
  task automatic load_parameters(input string path);
    parameter_file = $fopen(path, "r");
    if (parameter_file == 0) $fatal(1, "model parameters: cannot open %s", path);
    fclk = read_value("fclk");
    vref = read_value("vref");
    vcm = read_value("vcm");
    r_in_conv = read_value("r_in_conv");
    r_in_cal = read_value("r_in_cal");
    r_dac1 = read_value("r_dac1");
    r_g = read_value("r_g");
    r_21 = read_value("r_21");
    r_dac2 = read_value("r_dac2");
    for (int code = 0; code < 8; code++) c1[code] = read_value("c1");
    for (int code = 0; code < 8; code++) c2[code] = read_value("c2");
    for (int code = 0; code < 8; code++) cd[code] = read_value("cd");
    ota1_gain = read_value("ota1_gain");
    ota1_ugf = read_value("ota1_ugf");
    ota2_gain = read_value("ota2_gain");
    ota2_ugf = read_value("ota2_ugf");
    ota1_vos = read_value("ota1_vos");
    for (int code = 0; code < 64; code++) offset_mv[code] = read_value("offset_mv");
    comp_vos = read_value("comp_vos");
    comp_delay = read_value("comp_delay");
    dac_delay = read_value("dac_delay");
    rcm_tau = read_value("rcm_tau");
    rcm_vos = read_value("rcm_vos");
    noise = read_value("noise");
    $fclose(parameter_file);

    period = 1.0 / fclk;
    substep = period / SUBSTEPS;
    split_time = period / 2.0 + dac_delay;
    if (dac_delay < 0.0 || split_time >= period)
      $fatal(1, "model parameters: dac_delay %g s is outside the second half of the clock", dac_delay);
    split_index = $rtoi(split_time / substep);
    ota1_tau = ota1_gain / (2.0 * PI * ota1_ugf);
    ota2_tau = ota2_gain / (2.0 * PI * ota2_ugf);
    dac_early = -vref;
    dac_late = -vref;
  endtask

  // Matrix exponential by scaling and squaring
  real work[0:ORDER-1][0:ORDER-1];
  real power[0:ORDER-1][0:ORDER-1];
  real result[0:ORDER-1][0:ORDER-1];
  real scratch[0:ORDER-1][0:ORDER-1];

  task automatic exponential();
    real norm, row, sum;
    int squarings;
    norm = 0.0;
    for (int i = 0; i < ORDER; i++) begin
      row = 0.0;
      for (int j = 0; j < ORDER; j++) row += (work[i][j] < 0.0) ? -work[i][j] : work[i][j];
      if (row > norm) norm = row;
    end
    squarings = 0;
    while (norm > 0.125) begin
      norm /= 2.0;
      squarings++;
    end
    for (int i = 0; i < ORDER; i++)
      for (int j = 0; j < ORDER; j++) begin
        work[i][j] /= 2.0 ** squarings;
        result[i][j] = (i == j) ? 1.0 : 0.0;
        power[i][j] = result[i][j];
      end

    // Taylor series
    for (int term = 1; term <= 14; term++) begin
      for (int i = 0; i < ORDER; i++)
        for (int j = 0; j < ORDER; j++) begin
          sum = 0.0;
          for (int k = 0; k < ORDER; k++) sum += power[i][k] * work[k][j];
          scratch[i][j] = sum / term;
        end
      for (int i = 0; i < ORDER; i++)
        for (int j = 0; j < ORDER; j++) begin
          power[i][j] = scratch[i][j];
          result[i][j] += power[i][j];
        end
    end

    repeat (squarings) begin
      for (int i = 0; i < ORDER; i++)
        for (int j = 0; j < ORDER; j++) begin
          sum = 0.0;
          for (int k = 0; k < ORDER; k++) sum += result[i][k] * result[k][j];
          scratch[i][j] = sum;
        end
      for (int i = 0; i < ORDER; i++)
        for (int j = 0; j < ORDER; j++) result[i][j] = scratch[i][j];
    end
  endtask

  // Step over one substep length, from the equations probed one state or
  // input at a time, since they are linear
  task automatic discretize(input int slot, input real length);
    real dq1, dx1, dq2, dx2;
    for (int j = 0; j < ORDER; j++) begin
      derivatives(j == 0, j == 1, j == 2, j == 3, j == 4, j == 5, j == 6, j == 7, dq1, dx1, dq2, dx2);
      work[0][j] = dq1 * length;
      work[1][j] = dx1 * length;
      work[2][j] = dq2 * length;
      work[3][j] = dx2 * length;
      for (int i = STATES; i < ORDER; i++) work[i][j] = 0.0;
    end
    exponential();
    for (int i = 0; i < STATES; i++) begin
      for (int j = 0; j < STATES + 2; j++) step[slot][i][j] = result[i][j];
      step[slot][i][6] = result[i][STATES+2] * ieq + result[i][STATES+3] * ota1_vos;
    end
  endtask

  task automatic set_mode(input int code, input int shorted, input int trim_value);
    if (code == mode_rc && shorted == mode_calsh && trim_value == mode_trim) return;
    r_in   = shorted ? r_in_cal : r_in_conv;
    x2_to_rg = shorted ? 0.0 : 1.0;
    c1_now = c1[code];
    c2_now = c2[code];
    share  = cd[code] / c2[code];
    ieq    = offset_current(trim_value);
    discretize(WHOLE, substep);
    discretize(BEFORE, split_time - split_index * substep);
    discretize(AFTER, (split_index + 1) * substep - split_time);
    for (int i = 0; i < STATES; i++)
      for (int j = 0; j < 7; j++) whole[i][j] = step[WHOLE][i][j];
    mode_rc    = code;
    mode_calsh = shorted;
    mode_trim  = trim_value;
  endtask

  // One of the two parts of the substep in which the DAC switches
  real next_q1, next_x1, next_q2, next_x2;

  task advance_part(input int slot, input real vin, input real vdac);
    next_q1 = step[slot][0][0] * q1 + step[slot][0][1] * x1 + step[slot][0][2] * q2 + step[slot][0][3] * x2
            + step[slot][0][4] * vin + step[slot][0][5] * vdac + step[slot][0][6];
    next_x1 = step[slot][1][0] * q1 + step[slot][1][1] * x1 + step[slot][1][2] * q2 + step[slot][1][3] * x2
            + step[slot][1][4] * vin + step[slot][1][5] * vdac + step[slot][1][6];
    next_q2 = step[slot][2][0] * q1 + step[slot][2][1] * x1 + step[slot][2][2] * q2 + step[slot][2][3] * x2
            + step[slot][2][4] * vin + step[slot][2][5] * vdac + step[slot][2][6];
    next_x2 = step[slot][3][0] * q1 + step[slot][3][1] * x1 + step[slot][3][2] * q2 + step[slot][3][3] * x2
            + step[slot][3][4] * vin + step[slot][3][5] * vdac + step[slot][3][6];
    q1 = next_q1;
    x1 = next_x1;
    q2 = next_q2;
    x2 = next_x2;
  endtask

  // Clock by clock
  real  cycle_start, input_noise, level, amplitude, omega, phase, vin, vdac, middle;
  logic decision = 1'b0;
  logic decision_before = 1'b0;
  logic register_next = 1'b0;
  bit   started = 0;
  real  rcm_elapsed = 0.0;
  real  rcm_node;

  initial begin
    dout = 1'b0;
    rcm_trip = 1'b0;
  end

  always @(posedge clk) begin
    // Integrate the cycle that ends at this edge, with the control inputs
    // that held during it, which the logic changes only after this edge.
    if (started) begin
      set_mode(rc, calsh, trim);
      cycle_start = $realtime * 1.0e-9 - period;

      // Input-referred noise, held for a clock, an estimate from .noise
      input_noise = noise * $sqrt(fclk / 2.0) * $dist_normal(noise_seed, 0, 1000000) * 1.0e-6;

      // The short disconnects the source
      level = calsh ? input_noise : source_dc + input_noise;
      amplitude = calsh ? 0.0 : source_amplitude;
      omega = 2.0 * PI * source_frequency;
      phase = source_phase * PI / 180.0;

      if (intrst) begin
        // Both integrators shorted: OTA1 settles at -A vos / (1 + A), and the
        // charge on Cd follows the DAC.
        q1 = 0.0;
        x1 = -ota1_gain * ota1_vos / (1.0 + ota1_gain);
        q2 = share * dac_late;
        x2 = 0.0;
      end else begin
        for (int k = 0; k < SUBSTEPS; k++) begin
          if (k == split_index) begin
            middle = cycle_start + (k * substep + split_time) / 2.0;
            vin = (amplitude == 0.0) ? level : level + amplitude * $sin(omega * middle + phase);
            advance_part(BEFORE, vin, dac_early);
            middle = cycle_start + (split_time + (k + 1) * substep) / 2.0;
            vin = (amplitude == 0.0) ? level : level + amplitude * $sin(omega * middle + phase);
            advance_part(AFTER, vin, dac_late);
            x2_sum += x2;
          end else begin
            middle = cycle_start + (k + 0.5) * substep;
            vin = (amplitude == 0.0) ? level : level + amplitude * $sin(omega * middle + phase);
            vdac = (k < split_index) ? dac_early : dac_late;
            next_q1 = whole[0][0] * q1 + whole[0][1] * x1 + whole[0][2] * q2 + whole[0][3] * x2
                    + whole[0][4] * vin + whole[0][5] * vdac + whole[0][6];
            next_x1 = whole[1][0] * q1 + whole[1][1] * x1 + whole[1][2] * q2 + whole[1][3] * x2
                    + whole[1][4] * vin + whole[1][5] * vdac + whole[1][6];
            next_q2 = whole[2][0] * q1 + whole[2][1] * x1 + whole[2][2] * q2 + whole[2][3] * x2
                    + whole[2][4] * vin + whole[2][5] * vdac + whole[2][6];
            next_x2 = whole[3][0] * q1 + whole[3][1] * x1 + whole[3][2] * q2 + whole[3][3] * x2
                    + whole[3][4] * vin + whole[3][5] * vdac + whole[3][6];
            q1 = next_q1;
            x1 = next_x1;
            q2 = next_q2;
            x2 = next_x2;
            x2_sum += x2;
          end
        end
        x2_count += SUBSTEPS;
      end
      if (x1 > x1_peak || -x1 > x1_peak) x1_peak = (x1 > 0.0) ? x1 : -x1;
      if (x2 > x2_peak || -x2 > x2_peak) x2_peak = (x2 > 0.0) ? x2 : -x2;
    end
    started = 1;

    // Comparator samples x2 at this edge. A decision later than the falling
    // edge misses the register, which then takes the one before.
    decision_before = decision;
    decision = x2 > comp_vos;
    register_next = (comp_delay < period / 2.0) ? decision : decision_before;
    dac_early = dac_late;
    dac_late = register_next ? vref : -vref;

    // rcmeter: the replica leaves its reference when rcm_run rises, and its
    // comparator, clocked on this edge, trips once the node is past vcm. The
    // references sit at vcm -/+ vref/2, so only rcm_vos moves the crossing.
    if (rcm_run) begin
      rcm_elapsed += period;
      rcm_node = vref * (0.5 - $exp(-rcm_elapsed / rcm_tau));
      if (rcm_dir ? (-rcm_node < rcm_vos) : (rcm_node > rcm_vos)) rcm_trip <= 1'b1;
    end else begin
      rcm_elapsed = 0.0;
    end
  end

  always @(negedge rcm_run) rcm_trip <= 1'b0;

  // Register on the falling edge
  always @(negedge clk) dout <= register_next;

endmodule
