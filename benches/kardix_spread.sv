package kardix_spread;

  // gmbw tap resistance at code 32 (ohm): tt at 27 C, ff with res low at 85 C, ss with res
  // high at 0 C
  localparam real TapTypical = 160.6;
  localparam real TapFast = 141.7;
  localparam real TapSlow = 180.2;
  localparam real TempFast = 85.0;
  localparam real TempSlow = 0.0;

  // die_gain sigma from the untrimmed_spread row of the tt run (-6.3 to +6.0 % as mean
  // +/- 3 sigma over 30 mismatch dies)
  localparam real GainSigma = 0.0205;

  // die_rtap of the resistor corners, taken back to the model's fit temperature
  function automatic real rtap_low(input real tc1, input real temp_fit);
    return TapFast / (1.0 + tc1 * (TempFast - temp_fit)) / TapTypical;
  endfunction

  function automatic real rtap_high(input real tc1, input real temp_fit);
    return TapSlow / (1.0 + tc1 * (TempSlow - temp_fit)) / TapTypical;
  endfunction

endpackage
