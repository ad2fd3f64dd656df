"""Design equations of the buffer"""

import sympy

# Symbols
eta, vt, b, resistance = sympy.symbols("eta V_T b R_mb1", positive=True)
current, gm_in, cc, cl, gm_out, gds_out, rl = sympy.symbols("I g_m1 C_c C_L g_mout g_dsout R_L", positive=True)
rout1, frequency, pole3, c1 = sympy.symbols("R_out1 f p_3 C_1", positive=True)
step, band, slew = sympy.symbols("Delta_V v_band SR", positive=True)
coefficient, area, ratio = sympy.symbols("A_pair WL gm_ratio", positive=True)
units, width, triode_vds, swept = sympy.symbols("N W V_DS0 S_id", positive=True)
copy_ratio = sympy.symbols("r_5", positive=True)
drain_shift = sympy.symbols("V_shift", real=True)

# Bias and transconductance
delta_vgs = eta * vt * sympy.log(b)
bias_current = delta_vgs / resistance
weak_inversion_gm = current / (eta * vt)

# Pair at the currents it carries: mb3 passes r_5 of what the b side passes, and mb4 sits at its own drain voltage
pair_delta_vgs = eta * vt * sympy.log(b * copy_ratio) + drain_shift
bias_residual = pair_delta_vgs / (resistance * current) - 1

# Series triode units; S_id integrates the triode rows' current density over the channel potential
chain_current = swept * width / (units * triode_vds)

# Gain, poles and margin
output_stage_gain = gm_out / (gds_out + 1 / rl)
open_loop_gain = gm_in * rout1 * output_stage_gain
unity_gain_frequency = gm_in / (2 * sympy.pi * cc)
output_pole = gm_out * cc / (2 * sympy.pi * (c1 * cl + cc * (c1 + cl)))
miller_zero = gm_out / (2 * sympy.pi * cc)

# Loop gain of the two-stage amplifier with its dominant, output and third poles and the Miller zero
dc_gain, unity, pole2, zero = sympy.symbols("A_0 f_u p_2 z", positive=True)
pole1 = unity / dc_gain
loop_magnitude = dc_gain * sympy.sqrt(1 + (frequency / zero) ** 2) / sympy.sqrt(
    (1 + (frequency / pole1) ** 2) * (1 + (frequency / pole2) ** 2) * (1 + (frequency / pole3) ** 2))
loop_phase = -(sympy.atan(frequency / pole1) + sympy.atan(frequency / pole2) + sympy.atan(frequency / pole3)
               + sympy.atan(frequency / zero)) * 180 / sympy.pi

# Slew and settling without boost
slew_rate = current / cc
time_constant = 1 / (2 * sympy.pi * frequency)
linear_part = slew * time_constant
settling_time = (step - linear_part) / slew + time_constant * sympy.log(linear_part / band)

# Offset of one matched pair, referred to the input
pair_offset = coefficient / sympy.sqrt(area) * ratio


def numeric(expression):
    """A NumPy function of an expression's symbols, in sorted name order."""
    symbols = sorted(expression.free_symbols, key=lambda symbol: symbol.name)
    function = sympy.lambdify(symbols, expression, "numpy")
    names = [symbol.name for symbol in symbols]

    def evaluate(**values):
        missing = [name for name in names if name not in values]
        if missing:
            raise KeyError(f"missing {', '.join(missing)}")
        return float(function(*(values[name] for name in names)))
    return evaluate


BIAS_CURRENT = numeric(bias_current)
BIAS_RESIDUAL = numeric(bias_residual)
CHAIN_CURRENT = numeric(chain_current)
DELTA_VGS = numeric(delta_vgs)
PAIR_DELTA_VGS = numeric(pair_delta_vgs)
GM = numeric(weak_inversion_gm)
GAIN = numeric(open_loop_gain)
UGF = numeric(unity_gain_frequency)
OUTPUT_POLE = numeric(output_pole)
LOOP_MAGNITUDE = numeric(loop_magnitude)
LOOP_PHASE = numeric(loop_phase)
MILLER_ZERO = numeric(miller_zero)
SLEW = numeric(slew_rate)
SETTLING = numeric(settling_time)
PAIR_OFFSET = numeric(pair_offset)
