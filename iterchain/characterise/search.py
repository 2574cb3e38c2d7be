# =============================================================================
# search.py          bracketed bisection as an ngspice control block
# =============================================================================

from iterchain.characterise import CharacteriseError
from iterchain.characterise.grid import SEARCH_RESOLUTION, SEARCH_TRIALS


def search_block(tag, param, guess, width, trial, floor=None):
    """Control lines that search param for the least passing value.

    param is a .param name, set by alterparam and reset, or the control lines
    that apply the value in vector st to the circuit directly.

    The block widens the bracket guess - width .. guess + width, doubling its
    step, until the upper end passes and the lower end fails, then halves it
    until it is at most SEARCH_RESOLUTION wide. trial holds the lines that run
    one simulation with the value in vector st and leave 1 or 0 in vector ok.
    A search that passes at floor stops there. The block prints found_TAG,
    value_TAG and trials_TAG.

    Vectors made by let live in the plot of the last analysis, so the block
    keeps its state in the const plot and drops each trial's plot after it.
    """
    if isinstance(param, str):
        setting = [f"  alterparam {param} = $&st", "  reset"]
    else:
        setting = [f"  {line}" for line in param]
    lines = [
        f"let sl = {guess} - {width}",
        f"let sh = {guess} + {width}",
        f"let sw = {width}",
        "let sn = 0",
        "let sphase = 0",
        "let sfound = 0",
        "let sdone = 0",
    ]
    if floor is not None:
        lines += [f"let sfloor = {floor}", "if sl < sfloor", "  let sl = sfloor", "end",
                  "if sh <= sfloor", f"  let sh = sfloor + {width}", "end"]
    lines += [
        "let st = sh",
        "dowhile sdone = 0",
        *setting,
        *[f"  {line}" for line in trial],
        "  set sokay = $&ok",
        "  destroy all",
        "  let ok = $sokay",
        "  let sn = sn + 1",
        "  if sphase = 0",
        "    if ok = 1",
        "      let sphase = 1",
        "      let st = sl",
        "    else",
        "      let sl = sh",
        "      let sh = sh + sw",
        "      let sw = 2 * sw",
        "      let st = sh",
        "    end",
        "  else",
        "    if sphase = 1",
        "      if ok = 0",
        "        let sphase = 2",
        "        let st = (sl + sh) / 2",
        "      else",
        "        let sh = sl",
    ]
    if floor is not None:
        lines += [
            "        if sl <= sfloor",
            "          let sfound = 1",
            "          let sdone = 1",
            "        end",
        ]
    lines += [
        "        let sl = sl - sw",
        "        let sw = 2 * sw",
    ]
    if floor is not None:
        lines += ["        if sl < sfloor", "          let sl = sfloor", "        end"]
    lines += [
        "        let st = sl",
        "      end",
        "    else",
        "      if ok = 1",
        "        let sh = st",
        "      else",
        "        let sl = st",
        "      end",
        "      let st = (sl + sh) / 2",
        f"      if sh - sl <= {SEARCH_RESOLUTION:.6e}",
        "        let sfound = 1",
        "        let sdone = 1",
        "      end",
        "    end",
        "  end",
        f"  if sn >= {SEARCH_TRIALS}",
        "    let sdone = 1",
        "  end",
        "end",
        f"echo found_{tag} = $&sfound",
        f"echo value_{tag} = $&sh",
        f"echo trials_{tag} = $&sn",
        f"let result_{tag} = sh",
    ]
    return lines


def grid_guesses(first, second, start=0.05e-9, width=0.1e-9, near=0.03e-9):
    """Guess and half width of the bracket for each point (i, j), in search order.

    first and second are the full-swing ramps (s) along the two indexes. The
    first point starts from start. The second along an index starts from its
    neighbour with a half width that grows with the ramp step, the third is
    extrapolated from the two before it, and an inner point from its three
    neighbours, as a plane.
    """
    plan = []
    for i in range(len(first)):
        for j in range(len(second)):
            if i == 0 and j == 0:
                plan.append(((i, j), f"{start:.6e}", f"{width:.6e}"))
            elif i >= 1 and j >= 1:
                guess = (f"(result_{i}{j - 1} + result_{i - 1}{j} - result_{i - 1}{j - 1})")
                plan.append(((i, j), guess, f"{near:.6e}"))
            else:
                ramps, index = (second, j) if i == 0 else (first, i)
                tag = (lambda k: f"{i}{k}") if i == 0 else (lambda k: f"{k}{j}")
                if index == 1:
                    grown = near + 0.1 * abs(ramps[1] - ramps[0])
                    plan.append(((i, j), f"result_{tag(0)}", f"{grown:.6e}"))
                else:
                    scale = (ramps[index] - ramps[index - 1]) / (ramps[index - 1] - ramps[index - 2])
                    guess = (f"(result_{tag(index - 1)} + (result_{tag(index - 1)} - "
                             f"result_{tag(index - 2)}) * {scale:.6f})")
                    plan.append(((i, j), guess, f"{near:.6e}"))
    return plan


def search_result(values, tag, context):
    """The least passing value of one search, or an error naming its point."""
    found = values.get(f"found_{tag}")
    if found is None or f"value_{tag}" not in values:
        raise CharacteriseError(f"{context}: the search printed no result")
    if found != 1:
        trials = int(values.get(f"trials_{tag}", 0))
        raise CharacteriseError(f"{context}: no bracket with a passing and a failing end "
                                f"in {trials} trials")
    return values[f"value_{tag}"]
