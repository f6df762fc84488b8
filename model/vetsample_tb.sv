`timescale 1ns/1ps

// PAIR = 1 drives vetsample_pd_model with vin on vinp and its mirror about +common_v on vinn,
// and writes the differential source and output
module vetsample_tb #(parameter bit PAIR = 1'b0);
  import vetsample_parameters::*;

  localparam real PERIOD_NS = 100.0;
  localparam real STEP_NS = 0.2;
  localparam real PI = 3.14159265358979;

  logic tick = 1'b0;
  logic phi1 = 1'b0;
  logic phi2 = 1'b0;
  real step_ns = STEP_NS;
  real vin, vout;
  real vinn, voutp, voutn, common_v;

  if (PAIR) begin : pair
    vetsample_pd_model dut (.tick, .phi1, .phi2, .step_ns, .vinp(vin), .vinn, .voutp, .voutn);
    assign vout = voutp - voutn;
  end else begin : single
    vetsample_model dut (.tick, .phi1, .phi2, .step_ns, .vin, .vout);
  end

  // stimulus
  string shape, path;
  real ramp_start_v, ramp_stop_v, ramp_start_ns, ramp_stop_ns;
  real sine_offset_v, sine_amplitude_v, sine_frequency_hz;
  real first_ns;
  integer samples, written = 0;

  // phases, as edge times within a clock period
  real phi1_rise_ns, phi1_fall_ns, phi2_rise_ns, phi2_fall_ns, read_delay_ns;

  function automatic real source(input real time_ns);
    if (shape == "sine")
      return sine_offset_v + sine_amplitude_v * $sin(2.0 * PI * sine_frequency_hz * time_ns * 1e-9);
    if (time_ns <= ramp_start_ns)
      return ramp_start_v;
    if (time_ns >= ramp_stop_ns)
      return ramp_stop_v;
    return ramp_start_v + (ramp_stop_v - ramp_start_v) * (time_ns - ramp_start_ns) / (ramp_stop_ns - ramp_start_ns);
  endfunction

  function automatic logic high(input real time_ns, input real rise_ns, input real fall_ns);
    real phase_ns;
    phase_ns = time_ns - PERIOD_NS * $floor(time_ns / PERIOD_NS);
    if (rise_ns < fall_ns)
      return phase_ns >= rise_ns && phase_ns < fall_ns;
    return phase_ns >= rise_ns || phase_ns < fall_ns;
  endfunction

  function automatic real plusarg(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "no +%s given", name);
    return value;
  endfunction

  initial begin
    if (!$value$plusargs("shape=%s", shape) || !(shape == "ramp" || shape == "sine"))
      $fatal(1, "+shape must be ramp or sine");
    if (!$value$plusargs("out=%s", path))
      $fatal(1, "no +out file given");
    if (shape == "ramp") begin
      ramp_start_v = plusarg("ramp_start_v");
      ramp_stop_v = plusarg("ramp_stop_v");
      ramp_start_ns = plusarg("ramp_start_ns");
      ramp_stop_ns = plusarg("ramp_stop_ns");
    end else begin
      sine_offset_v = plusarg("sine_offset_v");
      sine_amplitude_v = plusarg("sine_amplitude_v");
      sine_frequency_hz = plusarg("sine_frequency_hz");
    end
    if (PAIR)
      common_v = plusarg("common_v");
    first_ns = plusarg("first_ns");
    samples = $rtoi(plusarg("samples"));
    phi1_rise_ns = parameter_value("clocks.phi1_rise_ns");
    phi1_fall_ns = parameter_value("clocks.phi1_fall_ns");
    phi2_rise_ns = parameter_value("clocks.phi2_rise_ns");
    phi2_fall_ns = parameter_value("clocks.phi2_fall_ns");
    read_delay_ns = parameter_value("clocks.read_delay_ns");

    // a run whose phases never take and read its samples stops after ten spare periods
    #(first_ns + (samples + 10) * PERIOD_NS);
    $fatal(1, "%0d of %0d samples were read", written, samples);
  end

  // time steps: phases and source change on the falling tick, the stages act on the rising one
  always begin
    #(STEP_NS / 2.0) tick = 1'b1;
    #(STEP_NS / 2.0) tick = 1'b0;
    vin = source($realtime);
    vinn = 2.0 * common_v - vin;
    phi1 = high($realtime, phi1_rise_ns, phi1_fall_ns);
    phi2 = high($realtime, phi2_rise_ns, phi2_fall_ns);
  end

  // one line per sample: the source at the falling edge of phi1, and vout at the read
  integer file;
  logic sampled = 1'b0, reading = 1'b0;
  real sampled_v, read_at_ns;

  initial begin
    #0;
    file = $fopen(path, "w");
    if (file == 0)
      $fatal(1, "cannot write %s", path);
  end

  always @(negedge phi1) if ($realtime >= first_ns && !sampled && !reading) begin
    sampled_v = PAIR ? vin - vinn : vin;
    sampled = 1'b1;
  end

  always @(negedge phi2) if (sampled) begin
    read_at_ns = $realtime + read_delay_ns;
    sampled = 1'b0;
    reading = 1'b1;
  end

  always @(posedge tick) if (reading && $realtime >= read_at_ns) begin
    $fwrite(file, "%.9e %.9e\n", sampled_v, vout);
    written = written + 1;
    reading = 1'b0;
    if (written == samples) begin
      $fclose(file);
      $finish;
    end
  end

endmodule
