# =============================================================================
# primitives.py          cuts, contact columns, gates, pads and wires
# =============================================================================


def cut(canvas, layer, x, y, size, net):
    half = size // 2
    return canvas.add(layer, x - half, y - half, x + half, y + half, net)


def contact_rows(kit, low, high):
    contact = kit.nm("Cnt_a")
    pitch = contact + kit.nm("Cnt_b")
    enclosure = kit.nm("Cnt_c")
    count = max(1, (high - low - 2 * enclosure - contact) // pitch + 1)
    first = (low + high - (count - 1) * pitch - contact) // 2
    first -= first % kit.grid
    return [first + index * pitch for index in range(count)]


def contact_column(canvas, x, low, high, net):
    contact = canvas.kit.nm("Cnt_a")
    rows = contact_rows(canvas.kit, low, high)
    for y in rows:
        canvas.add("Cont", x - contact // 2, y, x + contact // 2, y + contact, net)
    return rows[0], rows[-1] + contact


def least_length(kit, area_rule, width):
    area = round(kit.rule(area_rule) * 1e6)
    length = -(-area // width)
    return -(-length // kit.grid) * kit.grid


def straight_gate(canvas, x, bottom, top, net):
    half = canvas.kit.nm("Gat_a") // 2
    return canvas.add("GatPoly", x - half, bottom, x + half, top, net)


def gate_pad(canvas, x, y, net):
    kit = canvas.kit
    contact = kit.nm("Cnt_a")
    half = contact // 2 + kit.nm("Cnt_d")
    canvas.add("GatPoly", x - half, y - half, x + half, y + half, net)
    return cut(canvas, "Cont", x, y, contact, net)


def horizontal_wire(canvas, layer, left, right, y, width, net):
    return canvas.add(layer, left, y - width // 2, right, y + width // 2, net)


def tie_strip(canvas, y, width, half_height, pitch, net):
    canvas.add("Activ", 0, y - half_height, width, y + half_height, net)
    contact = canvas.kit.nm("Cnt_a")
    for site in range(width // pitch):
        cut(canvas, "Cont", site * pitch + pitch // 2, y, contact, net)
