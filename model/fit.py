"""Comparator model fit."""

import numpy as np

# The SystemVerilog model integrates in the same steps
STEP = 5e-12

# Knots of the pair's drive, V
KNOTS = np.array([-220, -110, -60, -30, -15, -7, -3, 0, 3, 7, 15, 30, 60, 110, 220]) * 1e-3
ZERO_KNOT = 7

# Levels of u, in the direction of the edge, at which the first stage is timed against the transistors
LEVELS = np.array([-60, -30, -10, 0, 10, 25, 50]) * 1e-3

# Second-stage search grid
TAUS = np.array([100, 200, 300, 400, 600, 800, 1200, 1600, 2400, 3200, 4800]) * 1e-12
HOLDS = np.array([0.25, 0.5, 1, 2, 4, 7, 10, 15, 20, 30, 50]) * 1e-3
FIRES = np.array([0.1, 0.25, 0.5, 1, 2, 3, 5, 7, 10, 15]) * 1e-3

# A ramp counts for less than a grid step in the second-stage fit
RAMP_WEIGHT = 0.6

# Floor on the second stage's slope in the output delay, V/s
SLOPE_FLOOR = 1e6


def buffer_delay(delay, slope_delay, slope):
    """Output buffer's delay t0 + c / sqrt(dp/dt), longer as the second stage crosses slowly."""
    return delay + slope_delay / np.sqrt(np.maximum(slope, SLOPE_FLOOR))


class Curve:
    """First stage at rest: vrest(u) and the second stage's gain on a uniform grid of u."""

    def __init__(self, vid, u, y):
        # keep the rise monotonic, then put it on a 1 mV grid of u
        u = np.maximum.accumulate(u)
        u_unique, first = np.unique(u, return_index=True)
        low = np.ceil(u_unique[0] * 1e3) * 1e-3
        high = np.floor(u_unique[-1] * 1e3) * 1e-3
        self.u = np.arange(low, high + 0.5e-3, 1e-3)
        self.vrest = np.interp(self.u, u_unique, vid[first])
        gain = np.abs(np.gradient(np.interp(self.u, u_unique, y[first]), self.u))
        self.miller = np.convolve(gain, np.ones(9) / 9, "same")

    def rest_of(self, vid):
        """u at rest for an overdrive vid."""
        return float(np.interp(vid, self.vrest, self.u))


def drive_of(v, values):
    """Pair drive at overdrive v for each parameter set (rows of values), flat beyond the end knots."""
    v = np.clip(v, KNOTS[0], KNOTS[-1])
    index = np.clip(np.searchsorted(KNOTS, v) - 1, 0, len(KNOTS) - 2)
    weight = (v - KNOTS[index]) / (KNOTS[index + 1] - KNOTS[index])
    rows = np.arange(values.shape[0])
    return values[rows, index] * (1 - weight) + values[rows, index + 1] * weight


def unpack(theta):
    """Drive values (V/s at each knot, zero at zero overdrive) and Miller factor from log increments."""
    increments = np.exp(np.clip(theta[:, :-1], -30, 30)) * 1e6
    values = np.concatenate([np.zeros((theta.shape[0], 1)), np.cumsum(increments, 1)], 1)
    values -= values[:, [ZERO_KNOT]]
    return values, np.exp(np.clip(theta[:, -1], -30, 5))


def first_step(curve, u, vid, drives, millers, rising=None):
    """One step of C du/dt = G(vid) - G(vrest(u)), with the Miller load of the second stage.

    drives and millers are pairs (rise, fall) of arrays over parameter sets; the rise set
    applies where the input is above the rest of u. The step never passes the rest.
    """
    vrest = np.interp(u, curve.u, curve.vrest)
    up = vid > vrest if rising is None else np.full(u.shape, rising)
    values = np.where(up[:, None], drives[0], drives[1])
    miller = np.where(up, millers[0], millers[1])
    drive = drive_of(np.full(u.shape, vid), values) - drive_of(vrest, values)
    moved = u + drive / (1 + miller * np.interp(u, curve.u, curve.miller)) * STEP
    after = np.interp(moved, curve.u, curve.vrest)
    passed = (vid - after) * (vid - vrest) < 0
    if passed.any():
        span = np.where(passed, after - vrest, 1.0)
        moved = np.where(passed, u + (moved - u) * (vid - vrest) / span, moved)
    return np.clip(moved, curve.u[0], curve.u[-1])


def level_times(event, curve, theta):
    """Times at which the model's u reaches each level, for every parameter set (rows of theta)."""
    values, miller = unpack(theta)
    sets = theta.shape[0]
    u = np.full(sets, event.u_start)
    times = np.full((len(LEVELS), sets), np.nan)
    rising = event.sense > 0
    previous = u.copy()
    for time, vid in zip(event.time, event.vid):
        u = first_step(curve, u, vid, (values, values), (miller, miller), rising)
        for row, level in enumerate(LEVELS):
            reached = (event.sense * u >= level) & np.isnan(times[row])
            if reached.any():
                moved = np.where(reached, event.sense * (u - previous), 1.0)
                share = (level - event.sense * previous) / np.where(moved == 0, 1.0, moved)
                times[row][reached] = time - STEP + STEP * np.clip(share, 0, 1)[reached]
        previous = u.copy()
        if not np.isnan(times).any():
            break
    times[np.isnan(times)] = event.time[-1] + 1e-9
    return times


# Weight of the drive's bends, ps a unit of log slope between neighbouring knot intervals
BEND_WEIGHT = 5.0


def first_residuals(events, curves, theta):
    """Timing misses (ps) at every level the transistors reach, softened beyond 100 ps, and the drive's
    bends, which keep the fit from a kinked drive that meets the steps by chance."""
    log_slopes = theta[:, :-1] - np.log(np.diff(KNOTS))
    rows = list(BEND_WEIGHT * np.diff(log_slopes, axis=1).T)
    for event in events:
        model = level_times(event, curves[event.comparator], theta)
        for row, level in enumerate(LEVELS):
            if np.isfinite(event.level_times[row]):
                scale = 2.0 if level == 0 else 0.5
                rows.append(scale * 100 * np.tanh((model[row] - event.level_times[row]) * 1e10))
    return np.array(rows)


def fit_first_stage(events, curves, iterations=30):
    """Levenberg-Marquardt fit of the drive knots and Miller factor for one edge."""
    theta = np.concatenate([np.log(3e10 * np.diff(KNOTS) / 1e6), [np.log(0.05)]])
    residual = first_residuals(events, curves, theta[None, :])[:, 0]
    cost = float(residual @ residual)
    damping = 1e-2
    delta = 0.05
    for _ in range(iterations):
        trial = np.vstack([theta] + [theta + delta * row for row in np.eye(len(theta))])
        columns = first_residuals(events, curves, trial)
        jacobian = (columns[:, 1:] - columns[:, [0]]) / delta
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ columns[:, 0]
        before = cost
        for _ in range(6):
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-6), -gradient)
            candidate = theta + step
            trial_residual = first_residuals(events, curves, candidate[None, :])[:, 0]
            trial_cost = float(trial_residual @ trial_residual)
            if trial_cost < cost:
                theta, cost, residual = candidate, trial_cost, trial_residual
                damping /= 3
                break
            damping *= 4
        else:
            break

        # stop once an iteration gains less than a part in ten thousand
        if before - cost < 1e-4 * before:
            break
    values, miller = unpack(theta[None, :])
    return values[0], float(miller[0]), residual


def first_trajectory(event, curve, drives, millers):
    """u over the event's time grid with both edges' fitted drives."""
    u = np.array([event.u_start])
    path = np.empty(len(event.time))
    for index, vid in enumerate(event.vid):
        u = first_step(curve, u, vid, (drives[0][None, :], drives[1][None, :]),
                       (np.array([millers[0]]), np.array([millers[1]])))
        path[index] = u[0]
    return path


def second_fire(event, path, tau, hold, fire):
    """Fire time and slope of the second stage p, which follows u with time constant tau,
    held at -hold on the far side, and fires at fire, all in the edge's direction."""
    p = -hold.copy()
    times = np.full(hold.shape, np.nan)
    slopes = np.full(hold.shape, np.nan)
    share = np.minimum(STEP / tau, 1.0)
    for time, u in zip(event.time, path):
        move = (event.sense * u - p) * share
        moved = np.maximum(p + move, -hold)
        reached = (moved >= fire) & np.isnan(times)
        if reached.any():
            part = (fire - p) / np.where(reached, moved - p, 1.0)
            times[reached] = (time - STEP + STEP * np.clip(part, 0, 1))[reached]
            slopes[reached] = (move / STEP)[reached]
        p = moved
        if not np.isnan(times).any():
            break
    return times, slopes


def fit_second_stage(events, paths, weights):
    """Grid search of tau, hold and fire, with the output delay t0 + c / sqrt(slope) by weighted least squares.

    A negative t0 would flip the line before the stage fires, which no causal model can, so such
    settings are refused.
    """
    tau, hold, fire = [grid.ravel() for grid in np.meshgrid(TAUS, HOLDS, FIRES, indexing="ij")]
    latency, inverse = [], []
    for event, path in zip(events, paths):
        times, slopes = second_fire(event, path, tau, hold, fire)
        latency.append(event.line_time - times)
        inverse.append(buffer_delay(0.0, 1.0, slopes))
    latency = np.array(latency)
    inverse = np.array(inverse)
    weight = np.asarray(weights)[:, None]

    total = weight.sum(0)
    mean_x = (weight * inverse).sum(0) / total
    mean_y = (weight * latency).sum(0) / total
    spread = (weight * (inverse - mean_x) ** 2).sum(0)
    slope = (weight * (inverse - mean_x) * (latency - mean_y)).sum(0) / np.maximum(spread, 1e-40)
    slope = np.maximum(slope, 0.0)
    offset = mean_y - slope * mean_x

    misses = np.abs(weight * (latency - offset - slope * inverse))
    score = np.where(np.isnan(misses), np.inf, misses).max(0)
    score[offset < 0] = np.inf
    best = int(np.argmin(score))
    if not np.isfinite(score[best]):
        raise ValueError("no second-stage setting fires on every event")
    return {"tau": tau[best], "hold": hold[best], "fire": fire[best],
            "delay": offset[best], "slope": slope[best], "miss": score[best]}
