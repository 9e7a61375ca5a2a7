"""Ideal successive-approximation search for the threshold tests."""

import numpy


def ideal_search(threshold, start, first_step, decisions):
    """Levels and decisions of an ideal successive-approximation search."""
    levels, answers = [], []
    level, step = start, first_step
    for _ in range(decisions):
        answer = int(level > threshold)
        levels.append(level)
        answers.append(answer)
        level = level - step if answer else level + step
        step /= 2
    return numpy.array(levels), numpy.array(answers)
