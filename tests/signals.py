"""Synthetic oscillator waveforms with known answers"""

import numpy as np


def grid(stop, step=1e-7):
    return np.arange(0, stop + step / 2, step)


def tone(time, f0, amplitude, phase_deg=0.0, harmonics=()):
    """amplitude * sin(w t + phase), plus (order, share, phase_deg) harmonics."""
    omega = 2 * np.pi * f0 * time
    signal = amplitude * np.sin(omega + np.radians(phase_deg))
    for order, share, angle in harmonics:
        signal += share * amplitude * np.sin(order * omega + np.radians(angle))
    return signal


def growing(time, f0, final, start, rate, kick_share=0.55):
    """A sine whose envelope rises from kick_share * final by logistic growth at rate (1/s) from start."""
    envelope = np.zeros_like(time)
    after = time >= start
    ratio = (1 - kick_share) / kick_share
    envelope[after] = final / (1 + ratio * np.exp(-rate * (time[after] - start)))
    return envelope * np.sin(2 * np.pi * f0 * time)


def logistic_time(share, rate, kick_share=0.55):
    """Time for the logistic envelope of growing() to reach share of its final value."""
    ratio = (1 - kick_share) / kick_share
    return np.log(ratio * share / (1 - share)) / rate


def osc_plot(i_signal, q_signal, time, vdd=1.8, vcm=1.08, enable_at=10e-6, supply_amps=60e-6):
    return {
        "time": time,
        "v(iout_i)": vcm + i_signal,
        "v(iout_q)": vcm + q_signal,
        "v(vcm)": np.full_like(time, vcm),
        "v(en)": np.where(time >= enable_at, vdd, 0.0),
        "v(vdd)": np.full_like(time, vdd),
        "i(vsup)": np.full_like(time, -supply_amps),
    }
