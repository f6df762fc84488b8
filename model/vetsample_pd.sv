// two channels on shared phases; the shared bias block and clock generator hold no state here,
// so each channel is the single-ended chain with its own fitted parameters
module vetsample_pd_model (
  input logic tick,
  input logic phi1,
  input logic phi2,
  input real step_ns,
  input real vinp,
  input real vinn,
  output real voutp,
  output real voutn
);

  vetsample_model channel_p (.tick, .phi1, .phi2, .step_ns, .vin(vinp), .vout(voutp));
  vetsample_model channel_n (.tick, .phi1, .phi2, .step_ns, .vin(vinn), .vout(voutn));

endmodule
