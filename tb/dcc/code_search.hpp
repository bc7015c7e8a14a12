#pragma once

#include <algorithm>
#include <cmath>

namespace dcc {

// the largest code from first to last whose frequency is at or below the target, or
// first when none is. the frequency rises with the code and the period is close to
// linear in it, so after both ends of the range each trial is the code that the
// bracket's periods point at, and that trial and the one above it usually close the
// bracket. two trials in a row on the same side fall back to a bisection step
template <typename Frequency>
int largest_at_or_below(int first, int last, double target, Frequency frequency)
{
    int below = first - 1;
    int above = last + 1;
    double below_period = 0, above_period = 0;
    int same_side = 0;
    bool last_below = false;
    const double target_period = 1 / target;

    while (above - below > 1) {
        int trial;
        if (below < first)
            trial = first;
        else if (above > last)
            trial = last;
        else if (same_side >= 2)
            trial = (below + above) / 2;
        else {
            const double share = (below_period - target_period) / (below_period - above_period);
            trial = below + static_cast<int>(std::floor(share * (above - below)));
        }
        trial = std::clamp(trial, below + 1, above - 1);

        const double value = frequency(trial);
        const bool is_below = value <= target;
        same_side = (is_below == last_below) ? same_side + 1 : 1;
        last_below = is_below;
        if (is_below) {
            below = trial;
            below_period = 1 / value;
        } else {
            above = trial;
            above_period = 1 / value;
        }
    }
    return std::max(below, first);
}

}
