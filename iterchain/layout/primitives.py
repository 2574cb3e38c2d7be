# =============================================================================
# primitives.py          cuts, contact columns, gates, pads and wires
# =============================================================================


def cut(canvas, layer, x, y, size, net):
    half = size // 2
    return canvas.add(layer, x - half, y - half, x + half, y + half, net)


def contact_column(canvas, x, low, high, net):
    kit = canvas.kit
    contact = kit.nm("Cnt_a")
    pitch = contact + kit.nm("Cnt_b")
    enclosure = kit.nm("Cnt_c")
    count = max(1, (high - low - 2 * enclosure - contact) // pitch + 1)
    first = (low + high - (count - 1) * pitch - contact) // 2
    first -= first % kit.grid
    for index in range(count):
        y = first + index * pitch
        canvas.add("Cont", x - contact // 2, y, x + contact // 2, y + contact, net)
    return first, first + (count - 1) * pitch + contact


def least_length(kit, area_rule, width):
    area = round(kit.rule(area_rule) * 1e6)
    length = -(-area // width)
    return -(-length // kit.grid) * kit.grid


def pad_size(kit):
    contact = kit.nm("Cnt_a")
    poly = contact + 2 * kit.nm("Cnt_d")
    metal = max(poly, contact + 2 * kit.nm("M1_c1"))
    step = 2 * kit.grid
    length = -(-(least_length(kit, "M1_d", metal) + kit.grid) // step) * step
    return poly, metal, max(metal, length)


def straight_gate(canvas, x, bottom, top, net):
    half = canvas.kit.nm("Gat_a") // 2
    return canvas.add("GatPoly", x - half, bottom, x + half, top, net)


def gate_pad(canvas, x, y, gate, net):
    kit = canvas.kit
    contact = kit.nm("Cnt_a")
    poly, metal_width, metal_height = pad_size(kit)
    half_gate = kit.nm("Gat_a") // 2
    canvas.add("GatPoly", min(x - poly // 2, gate - half_gate), y - poly // 2,
               max(x + poly // 2, gate + half_gate), y + poly // 2, net)
    cut(canvas, "Cont", x, y, contact, net)
    return canvas.add("Metal1", x - metal_width // 2, y - metal_height // 2,
                      x + metal_width // 2, y + metal_height // 2, net)


def vertical_wire(canvas, layer, x, bottom, top, width, net):
    return canvas.add(layer, x - width // 2, bottom, x + width // 2, top, net)


def horizontal_wire(canvas, layer, left, right, y, width, net):
    return canvas.add(layer, left, y - width // 2, right, y + width // 2, net)


def metal2_jump(canvas, x, bottom, top, via1, via2, net):
    kit = canvas.kit
    vertical_wire(canvas, "Metal2", x, bottom, top, kit.nm("Mn_a"), net)
    cut(canvas, "Via1", x, via1, kit.nm("V1_a"), net)
    cut(canvas, "Via2", x, via2, kit.nm("Vn_a"), net)


def tie_strip(canvas, y, width, half_height, pitch, net):
    canvas.add("Activ", 0, y - half_height, width, y + half_height, net)
    contact = canvas.kit.nm("Cnt_a")
    for site in range(width // pitch):
        cut(canvas, "Cont", site * pitch + pitch // 2, y, contact, net)
