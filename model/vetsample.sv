`timescale 1ns/1ps

package vetsample_parameters;

  // every coefficient comes from the file named by +params, which the model bench fits
  function automatic real parameter_value(input string name);
    integer file, count;
    string key, path;
    real value;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "no +params file given");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open parameter file %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", key, value);
      if (count == 2 && key == name) begin
        $fclose(file);
        return value;
      end
    end
    $fclose(file);
    $fatal(1, "parameter %s is missing from %s", name, path);
    return 0.0;
  endfunction

  function automatic real cubic(input real x, input real c0, input real c1, input real c2, input real c3);
    return c0 + x * (c1 + x * (c2 + x * c3));
  endfunction

  // share of the remaining error that a first-order approach removes in one step
  function automatic real approach(input real step_ns, input real tau_s);
    return 1.0 - $exp(-step_ns * 1e-9 / tau_s);
  endfunction

endpackage


// pfet follower, transmission gate and C1: tracks while phi1 is high, and until
// the switch has opened, an aperture time after phi1 falls that depends on the level
module vetsample_stage1_model (
  input logic tick,
  input logic phi1,
  input real step_ns,
  input real vin,
  output real hold1
);
  import vetsample_parameters::*;

  real center, p[0:3];
  real tau;
  real level, a0, a1, s[0:2];
  real target, aperture_ns, opens_ns, opened;
  logic closed = 1'b0;

  initial begin
    center = parameter_value("stage1.center");
    for (int index = 0; index < 4; index++)
      p[index] = parameter_value($sformatf("stage1.p%0d", index));
    tau = parameter_value("stage1.tau");
    level = parameter_value("stage1.level");
    a0 = parameter_value("stage1.aperture0");
    a1 = parameter_value("stage1.aperture1");
    for (int index = 0; index < 3; index++)
      s[index] = parameter_value($sformatf("stage1.step%0d", index));
    hold1 = p[0];
  end

  always @(posedge phi1)
    closed = 1'b1;

  // the switch cannot open before phi1 falls, whatever the fit says
  always @(negedge phi1) begin
    aperture_ns = 1e9 * (a0 + a1 * (hold1 - level));
    opens_ns = $realtime + (aperture_ns > 0.0 ? aperture_ns : 0.0);
  end

  // the step in which the switch opens is cut at the opening, so the aperture is not rounded to a step
  always @(posedge tick) if (closed) begin
    target = cubic(vin - center, p[0], p[1], p[2], p[3]);
    if (!phi1 && $realtime >= opens_ns) begin
      closed = 1'b0;
      opened = hold1 + (target - hold1) * approach(opens_ns - ($realtime - step_ns), tau);
      hold1 <= opened + cubic(opened - level, s[0], s[1], s[2], 0.0);
    end else
      hold1 <= hold1 + (target - hold1) * approach(step_ns, tau);
  end

endmodule


// nfet follower, transmission gate and C2: tracks while phi2 is high
// as the switch opens, hold2 gains a share of the step it has just taken (slewing, output kickback)
// in hold, a share of each change of hold1 couples through the open switch
module vetsample_stage2_model (
  input logic tick,
  input logic phi2,
  input real step_ns,
  input real hold1,
  output real hold2
);
  import vetsample_parameters::*;

  real center, p[0:3];
  real tau_rise, tau_fall, kick_rise, kick_fall;
  real level, s[0:2], feedthrough;
  real target, hold1_before, closed_at, moved;

  initial begin
    center = parameter_value("stage2.center");
    for (int index = 0; index < 4; index++)
      p[index] = parameter_value($sformatf("stage2.p%0d", index));
    tau_rise = parameter_value("stage2.tau_rise");
    tau_fall = parameter_value("stage2.tau_fall");
    kick_rise = parameter_value("stage2.kick_rise");
    kick_fall = parameter_value("stage2.kick_fall");
    level = parameter_value("stage2.level");
    for (int index = 0; index < 3; index++)
      s[index] = parameter_value($sformatf("stage2.step%0d", index));
    feedthrough = parameter_value("stage2.feedthrough");
    hold2 = p[0];
    hold1_before = 0.0;
    closed_at = p[0];
  end

  always @(posedge tick) begin
    if (phi2) begin
      target = cubic(hold1 - center, p[0], p[1], p[2], p[3]);
      hold2 <= hold2 + (target - hold2) * approach(step_ns, target > hold2 ? tau_rise : tau_fall);
    end else
      hold2 <= hold2 + feedthrough * (hold1 - hold1_before);
    hold1_before = hold1;
  end

  always @(posedge phi2)
    closed_at = hold2;

  // hold step as the switch opens
  always @(negedge phi2) begin
    moved = hold2 - closed_at;
    hold2 <= hold2 + cubic(hold2 - level, s[0], s[1], s[2], 0.0) + (moved > 0.0 ? kick_rise : kick_fall) * moved;
  end

endmodule


// pfet follower into the comparator load, never clocked
module vetsample_output_model (
  input logic tick,
  input real step_ns,
  input real hold2,
  output real vout
);
  import vetsample_parameters::*;

  real center, p[0:3];
  real tau_rise, tau_fall;
  real target;

  initial begin
    center = parameter_value("output.center");
    for (int index = 0; index < 4; index++)
      p[index] = parameter_value($sformatf("output.p%0d", index));
    tau_rise = parameter_value("output.tau_rise");
    tau_fall = parameter_value("output.tau_fall");
    vout = p[0];
  end

  always @(posedge tick) begin
    target = cubic(hold2 - center, p[0], p[1], p[2], p[3]);
    vout <= vout + (target - vout) * approach(step_ns, target > vout ? tau_rise : tau_fall);
  end

endmodule


module vetsample_model (
  input logic tick,
  input logic phi1,
  input logic phi2,
  input real step_ns,
  input real vin,
  output real vout
);
  real hold1, hold2;

  vetsample_stage1_model stage1 (.tick, .phi1, .step_ns, .vin, .hold1);
  vetsample_stage2_model stage2 (.tick, .phi2, .step_ns, .hold1, .hold2);
  vetsample_output_model output_follower (.tick, .step_ns, .hold2, .vout);

endmodule
