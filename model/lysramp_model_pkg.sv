// lysramp model equations

`timescale 1ns / 1fs

package lysramp_model_pkg;

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real ZERO_CELSIUS = 273.15;
  localparam real PI = 3.14159265358979323846;

  // Parameters of one corner, from the block decks
  real temp_c;
  real sample_cap_pf;
  real start_v;
  real vertex_v;
  real comparator_offset_mv;
  real comparator_noise_mv;

  // Held level through vin1 and through vcal less that through vin0, at 1.70 V
  real path_vin1_mv;
  real path_vcal_mv;

  // Tables by level in volts
  real ramp_level[$];
  real ramp_fall_ns[$];
  real ramp_rise_ns[$];
  real delay_level[$];
  real delay_fall_ns[$];
  real delay_rise_ns[$];
  real sampler_level[$];
  real sampler_pedestal_mv[$];
  real sampler_plate_gain[$];
  real ramp_noise_level[$];
  real ramp_noise_fall_mv[$];
  real ramp_noise_rest_mv[$];
  real ramp_noise_correlation[$];

  // Interpolate a table, extend it beyond its ends, hold a one-row table
  function automatic real table_at(real level[$], real value[$], real at);
    int segment = 0;
    if (level.size() == 1) return value[0];
    while (segment < level.size() - 2 && at > level[segment + 1]) segment++;
    return value[segment] + (value[segment + 1] - value[segment]) * (at - level[segment]) /
        (level[segment + 1] - level[segment]);
  endfunction

  // Find the rms kT/C noise of the sampling capacitor
  function automatic real ktc_rms_v();
    return $sqrt(BOLTZMANN * (temp_c + ZERO_CELSIUS) / (sample_cap_pf * 1.0e-12));
  endfunction

  // Time from dn rising to the ramp's falling crossing of a level
  function automatic real ramp_fall(real level);
    return table_at(ramp_level, ramp_fall_ns, level);
  endfunction

  // Time from up rising to the ramp's rising crossing of a level
  function automatic real ramp_rise(real level);
    return table_at(ramp_level, ramp_rise_ns, level);
  endfunction

  // Comparator delays for a held input level
  function automatic real delay_fall(real level);
    return table_at(delay_level, delay_fall_ns, level);
  endfunction

  function automatic real delay_rise(real level);
    return table_at(delay_level, delay_rise_ns, level);
  endfunction

  // Top plate at the crossing less vcm, for a held input level
  function automatic real pedestal_mv(real level);
    return table_at(sampler_level, sampler_pedestal_mv, level);
  endfunction

  // Top-plate swing over bottom-plate swing
  function automatic real plate_gain(real level);
    return table_at(sampler_level, sampler_plate_gain, level);
  endfunction

  // Ramp level that returns the top plate to vcm
  function automatic real balance_v(real held);
    return held - 1.0e-3 * pedestal_mv(held) / plate_gain(held);
  endfunction

  // rms deviation of the ramp at the fall crossing of a level
  function automatic real ramp_noise_fall_v(real level);
    real sigma = 1.0e-3 * table_at(ramp_noise_level, ramp_noise_fall_mv, level);
    return sigma > 0.0 ? sigma : 0.0;
  endfunction

  // rms deviation that the ramp adds between the two crossings of a level
  function automatic real ramp_noise_rest_v(real level);
    real sigma = 1.0e-3 * table_at(ramp_noise_level, ramp_noise_rest_mv, level);
    return sigma > 0.0 ? sigma : 0.0;
  endfunction

  // Correlation of the two, held within -1 to 1
  function automatic real ramp_noise_correlation_at(real level);
    real correlation = table_at(ramp_noise_level, ramp_noise_correlation, level);
    return correlation > 1.0 ? 1.0 : (correlation < -1.0 ? -1.0 : correlation);
  endfunction

  // Noise source, shared by every block of the model
  bit noise_on;
  longint unsigned noise_state;

  // Seed the noise
  function automatic void seed_noise(longint unsigned seed, bit noise);
    noise_on = noise;

    // Spread the seed with one splitmix64 step, so small seeds give unrelated streams
    noise_state = seed + 64'h9e3779b97f4a7c15;
    noise_state = (noise_state ^ (noise_state >> 30)) * 64'hbf58476d1ce4e5b9;
    noise_state = (noise_state ^ (noise_state >> 27)) * 64'h94d049bb133111eb;
    noise_state = noise_state ^ (noise_state >> 31);
    if (noise_state == 0) noise_state = 64'h2545f4914f6cdd1d;
  endfunction

  // Draw a uniform number in (0, 1] from xorshift64*
  function automatic real uniform();
    longint unsigned draw;
    noise_state = noise_state ^ (noise_state >> 12);
    noise_state = noise_state ^ (noise_state << 25);
    noise_state = noise_state ^ (noise_state >> 27);
    draw = noise_state * 64'h2545f4914f6cdd1d;
    return (real'(draw >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  // Draw a normal sample by Box-Muller
  function automatic real gauss(real sigma);
    real radius;
    real angle;
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * PI * uniform();
    return sigma * radius * $cos(angle);
  endfunction

endpackage
