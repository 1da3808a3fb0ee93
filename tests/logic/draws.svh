`include "channel_model.svh"

// offsets within 20 steps of mid-scale, well inside the dac's reach
localparam real SPREAD_MV = 20.0 * MODEL_STEP_MV;

`include "harness.svh"

function automatic real uniform(input real low, input real high);
  return low + (high - low) * ($unsigned($random(seed)) % 100001) / 100000.0;
endfunction

function automatic int pick(input int low, input int high);
  return low + $unsigned($random(seed)) % (high - low + 1);
endfunction
