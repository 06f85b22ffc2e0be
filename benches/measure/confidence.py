#!/usr/bin/env python3
"""Sample sigma and its chi-square confidence interval"""

import math


def lower_gamma_ratio(shape, x):
    """Regularized lower incomplete gamma function P(shape, x)."""
    if shape <= 0 or x < 0:
        raise ValueError(f"P({shape}, {x}) is undefined")
    if x == 0:
        return 0.0
    prefix = math.exp(shape * math.log(x) - x - math.lgamma(shape))

    # sum the series below shape + 1, where it converges fast
    if x < shape + 1:
        term = total = 1.0 / shape
        denominator = shape
        for _ in range(1000):
            denominator += 1
            term *= x / denominator
            total += term
            if abs(term) < abs(total) * 1e-15:
                return prefix * total
        raise ArithmeticError(f"P({shape}, {x}) did not converge")

    # evaluate the continued fraction of Q above it (modified Lentz)
    tiny = 1e-300
    b = x + 1 - shape
    c = 1 / tiny
    d = 1 / b
    fraction = d
    for index in range(1, 1000):
        a = -index * (index - shape)
        b += 2
        d = a * d + b
        d = tiny if abs(d) < tiny else d
        c = b + a / c
        c = tiny if abs(c) < tiny else c
        d = 1 / d
        step = d * c
        fraction *= step
        if abs(step - 1) < 1e-15:
            return 1 - prefix * fraction
    raise ArithmeticError(f"P({shape}, {x}) did not converge")


def chi_square_cdf(x, freedom):
    return lower_gamma_ratio(freedom / 2, x / 2)


def chi_square_quantile(probability, freedom):
    """The x at which the chi-square distribution with this many degrees of freedom reaches probability."""
    if not 0 < probability < 1 or freedom < 1:
        raise ValueError(f"no quantile {probability} for {freedom} degrees of freedom")
    low, high = 0.0, max(1.0, freedom)
    while chi_square_cdf(high, freedom) < probability:
        high *= 2
    for _ in range(200):
        middle = (low + high) / 2
        if chi_square_cdf(middle, freedom) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def sample_sigma(values):
    """Sample standard deviation, with n - 1 in the denominator."""
    values = list(values)
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise ValueError(f"no sigma from {len(values)} values, or a value that is not a number")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def sigma_interval(sigma, count, confidence=0.90):
    """Two-sided confidence interval of a normal sigma estimated from count samples."""
    freedom = count - 1
    tail = (1 - confidence) / 2
    return (sigma * math.sqrt(freedom / chi_square_quantile(1 - tail, freedom)),
            sigma * math.sqrt(freedom / chi_square_quantile(tail, freedom)))
