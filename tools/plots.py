# Datasheet plots from the plotting runs, drawn with KLayout's Qt because the machine has no matplotlib.
# usage: QT_QPA_PLATFORM=offscreen klayout -z -r tools/plots.py -rd out_dir=doc -rd rail=FILE
#        -rd switch="LABEL=FILE ..." -rd spur=FILE -rd layouts="FILE ..."
#        klayout -z -r tools/plots.py -rd check=rail|switch|spur -rd file=FILE
import math
import os
import sys


class PlotError(Exception):
    pass


# ---- reading ----

def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    if not os.path.isfile(path):
        raise PlotError("no file " + path)
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    if len(lines) < 3:
        raise PlotError(path + ": fewer than two rows of data")
    header = lines[0]
    for name in names:
        if name not in header:
            raise PlotError(path + ": no column " + name)
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise PlotError("%s line %d: %d fields, header has %d" % (path, number, len(fields), len(header)))
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PlotError("%s line %d: not a number" % (path, number))
        if not all(math.isfinite(value) for value in values):
            raise PlotError("%s line %d: not finite" % (path, number))
        rows.append(values)
    columns = {name: [row[header.index(name)] for row in rows] for name in names}
    scale = columns[names[0]]
    for index in range(1, len(scale)):
        if scale[index] <= scale[index - 1]:
            raise PlotError("%s: %s does not rise at row %d" % (path, names[0], index + 1))
    return columns


def read_spectrum(path):
    """A two-column file of frequency in Hz and power in dBm; lines starting with # are comments."""
    if not os.path.isfile(path):
        raise PlotError("no file " + path)
    frequency = []
    power = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if len(fields) != 2:
                raise PlotError("%s line %d: %d fields, expected frequency_hz dbm" % (path, number, len(fields)))
            try:
                hz, dbm = float(fields[0]), float(fields[1])
            except ValueError:
                if not frequency and not power:
                    continue    # a header line
                raise PlotError("%s line %d: not a number" % (path, number))
            if not (math.isfinite(hz) and math.isfinite(dbm)) or hz <= 0:
                raise PlotError("%s line %d: frequency must be positive and power finite" % (path, number))
            if frequency and hz <= frequency[-1]:
                raise PlotError("%s line %d: frequency does not rise" % (path, number))
            frequency.append(hz)
            power.append(dbm)
    if len(frequency) < 2:
        raise PlotError(path + ": fewer than two points")
    return frequency, power


# ---- measurements ----

def window(time, values, start, stop):
    """Time-weighted mean, least and greatest value between start and stop."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise PlotError("window %g to %g is outside the run (%g to %g)" % (start, stop, time[0], time[-1]))
    area = 0.0
    least = greatest = None
    points = 0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        low = interpolate(time, values, left, index)
        high = interpolate(time, values, right, index)
        area += 0.5 * (low + high) * (right - left)
        for value in (low, high):
            least = value if least is None else min(least, value)
            greatest = value if greatest is None else max(greatest, value)
        points += 1
    if points < 2:
        raise PlotError("window %g to %g holds too few points" % (start, stop))
    return area / (stop - start), least, greatest


def interpolate(time, values, at, index):
    span = time[index] - time[index - 1]
    return values[index - 1] + (values[index] - values[index - 1]) * (at - time[index - 1]) / span


def falling_edge(time, values, level, after=0.0):
    """First time after a given time at which values fall through level."""
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        if values[index - 1] > level >= values[index]:
            return time[index - 1] + (time[index] - time[index - 1]) * (values[index - 1] - level) / (values[index - 1] - values[index])
    raise PlotError("no falling edge through %g" % level)


def rail_figures(columns, enable=1e-6, start=14.5e-6, stop=16.5e-6, target=-1.2, band=0.05):
    """Mean, ripple and start-up time, defined as in the rail bench."""
    time, rail, calibrating = columns["time"], columns["v(vneg)"], columns["v(cal_d)"]
    mean, least, greatest = window(time, rail, start, stop)
    done = falling_edge(time, calibrating, 0.8, enable)
    tolerance = abs(target) * band
    last_out = enable
    for index, value in enumerate(rail):
        if time[index] > stop:
            break
        if abs(value - target) > tolerance:
            last_out = time[index]
    return {
        "rail_mean_v": mean,
        "ripple_mv": (greatest - least) * 1e3,
        "t_good_us": (max(done, last_out) - enable) * 1e6,
        "done_us": (done - enable) * 1e6,
    }


def at_frequency(frequency, values, hz):
    for index in range(1, len(frequency)):
        if frequency[index - 1] <= hz <= frequency[index]:
            return interpolate(frequency, values, hz, index)
    raise PlotError("%g Hz is outside the sweep" % hz)


def switch_figures(columns, hz=1.9e9):
    """Worst loss and worst isolation of both throws at one frequency."""
    frequency = columns["frequency"]
    loss = max(at_frequency(frequency, columns[name], hz) for name in ("il_sel0", "il_sel1"))
    isolation = min(at_frequency(frequency, columns[name], hz) for name in ("iso_sel0", "iso_sel1"))
    return {"il_db": loss, "iso_db": isolation}


def spur_figures(frequency, power):
    worst = max(range(len(power)), key=lambda index: power[index])
    return {"spur_dbm": power[worst], "spur_hz": frequency[worst]}


SWITCH_COLUMNS = ["frequency", "il_sel0", "iso_sel0", "il_sel1", "iso_sel1"]
RAIL_COLUMNS = ["time", "v(vneg)", "v(cal_d)", "v(rdy)"]


# ---- drawing ----

WIDTH, HEIGHT = 640, 400
COLOURS = ["#1f4e9c", "#c0392b", "#2e8b57", "#8e44ad"]


def nice_step(span, count):
    raw = span / max(count, 1)
    power = 10 ** math.floor(math.log10(raw))
    for factor in (1, 2, 2.5, 5, 10):
        if raw <= factor * power:
            return factor * power
    return 10 * power


class Panel:
    """One set of axes in pixel box (left, top, width, height) of a painter."""

    def __init__(self, painter, box, x_range, y_range, log_x=False):
        self.painter = painter
        self.left, self.top, self.width, self.height = box
        self.x_range, self.y_range, self.log_x = x_range, y_range, log_x

    def x(self, value):
        low, high = self.x_range
        if self.log_x:
            value, low, high = math.log10(value), math.log10(low), math.log10(high)
        return self.left + (value - low) / (high - low) * self.width

    def y(self, value):
        low, high = self.y_range
        return self.top + (high - value) / (high - low) * self.height

    def pen(self, colour, width=1.0, dashed=False):
        import pya
        pen = pya.QPen(pya.QColor(colour))
        pen.setWidthF(width)
        if dashed:
            pen.setStyle(pya.Qt.DashLine)
        self.painter.setPen(pen)

    def axes(self, x_label, y_label, x_format="%g", y_format="%g", x_scale=1.0, y_scale=1.0):
        import pya
        painter = self.painter
        self.pen("#d0d0d0")
        ticks_x = self.log_ticks() if self.log_x else self.linear_ticks(self.x_range, 6)
        ticks_y = self.linear_ticks(self.y_range, 5)
        for tick in ticks_x:
            painter.drawLine(pya.QLineF(self.x(tick), self.top, self.x(tick), self.top + self.height))
        for tick in ticks_y:
            painter.drawLine(pya.QLineF(self.left, self.y(tick), self.left + self.width, self.y(tick)))
        self.pen("#000000")
        painter.drawRect(pya.QRectF(self.left, self.top, self.width, self.height))
        for tick in ticks_x:
            text = x_format % (tick * x_scale)
            painter.drawText(pya.QRectF(self.x(tick) - 30, self.top + self.height + 2, 60, 14),
                             pya.Qt.AlignHCenter.to_i(), text)
        for tick in ticks_y:
            text = y_format % (tick * y_scale)
            painter.drawText(pya.QRectF(self.left - 52, self.y(tick) - 7, 48, 14),
                             pya.Qt.AlignRight.to_i() | pya.Qt.AlignVCenter.to_i(), text)
        painter.drawText(pya.QRectF(self.left, self.top + self.height + 16, self.width, 14),
                         pya.Qt.AlignHCenter.to_i(), x_label)
        painter.save()
        painter.translate(self.left - 58, self.top + self.height / 2)
        painter.rotate(-90)
        painter.drawText(pya.QRectF(-self.height / 2, -14, self.height, 14), pya.Qt.AlignHCenter.to_i(), y_label)
        painter.restore()

    def linear_ticks(self, span, count):
        low, high = span
        step = nice_step(high - low, count)
        tick = math.ceil(low / step - 1e-9) * step
        ticks = []
        while tick <= high + 1e-9 * step and len(ticks) < 50:
            ticks.append(round(tick / step) * step)
            tick += step
        return ticks

    def log_ticks(self):
        low, high = self.x_range
        ticks = []
        for exponent in range(int(math.floor(math.log10(low))), int(math.ceil(math.log10(high))) + 1):
            if low <= 10 ** exponent <= high:
                ticks.append(10 ** exponent)
        return ticks

    def curve(self, xs, ys, colour, width=1.2, dashed=False):
        """Draws a trace with at most one min/max pair per pixel column, so long runs stay small."""
        import pya
        self.pen(colour, width, dashed)
        columns = {}
        order = []
        for x_value, y_value in zip(xs, ys):
            if not (self.x_range[0] <= x_value <= self.x_range[1]):
                continue
            column = int(self.x(x_value))
            if column not in columns:
                columns[column] = [y_value, y_value, y_value, y_value]
                order.append(column)
            else:
                entry = columns[column]
                entry[1] = min(entry[1], y_value)
                entry[2] = max(entry[2], y_value)
                entry[3] = y_value
        points = []
        for column in order:
            first, least, greatest, last = columns[column]
            points.append(pya.QPointF(column, self.y(first)))
            if least != greatest:
                points.append(pya.QPointF(column, self.y(least)))
                points.append(pya.QPointF(column, self.y(greatest)))
            points.append(pya.QPointF(column, self.y(last)))
        self.painter.setClipRect(pya.QRectF(self.left, self.top, self.width, self.height))
        for index in range(1, len(points)):
            self.painter.drawLine(pya.QLineF(points[index - 1], points[index]))
        self.painter.setClipping(False)

    def span(self, low, high, colour):
        import pya
        self.painter.fillRect(pya.QRectF(self.x(low), self.top + 1, self.x(high) - self.x(low), self.height - 2),
                              pya.QColor(colour))

    def hline(self, value, colour, dashed=True):
        import pya
        self.pen(colour, 1.0, dashed)
        self.painter.drawLine(pya.QLineF(self.left, self.y(value), self.left + self.width, self.y(value)))

    def vline(self, value, colour, dashed=True):
        import pya
        self.pen(colour, 1.0, dashed)
        self.painter.drawLine(pya.QLineF(self.x(value), self.top, self.x(value), self.top + self.height))

    def text(self, x_pixel, y_pixel, words, colour="#000000"):
        import pya
        self.pen(colour)
        self.painter.drawText(pya.QPointF(x_pixel, y_pixel), words)

    def legend(self, entries, bottom=False):
        import pya
        height = 14 * len(entries) + 4
        top = self.top + self.height - height - 2 if bottom else self.top + 2
        self.painter.fillRect(pya.QRectF(self.left + self.width - 206, top, 204, height), pya.QColor("#ffffff"))
        row = top + 12
        for words, colour, dashed in entries:
            if colour:
                self.pen(colour, 1.5, dashed)
                self.painter.drawLine(pya.QLineF(self.left + self.width - 200, row - 4, self.left + self.width - 176, row - 4))
            self.text(self.left + self.width - 170 if colour else self.left + self.width - 200, row, words)
            row += 14


class Canvas:
    """A white image with a title and a note line; the painter always ends before the image goes."""

    def __init__(self, path, title, note, palette=False):
        self.path, self.title, self.note, self.palette = path, title, note, palette

    def __enter__(self):
        import pya
        self.image = pya.QImage(WIDTH, HEIGHT, pya.QImage.Format_RGB32)
        self.image.fill(pya.QColor("#ffffff"))
        self.painter = pya.QPainter(self.image)
        self.painter.setRenderHint(pya.QPainter.Antialiasing, True)
        font = pya.QFont()
        font.setPixelSize(11)
        self.painter.setFont(font)
        self.painter.setPen(pya.QColor("#000000"))
        self.painter.drawText(pya.QPointF(70, 16), self.title)
        self.painter.setPen(pya.QColor("#606060"))
        self.painter.drawText(pya.QPointF(70, HEIGHT - 6), self.note)
        return self.painter

    def __exit__(self, kind, error, trace):
        import pya
        self.painter.end()
        if kind is None:
            image = self.image.convertToFormat(pya.QImage.Format_Indexed8, pya.Qt.ThresholdDither | pya.Qt.AvoidDither) if self.palette else self.image
            if not image.save(self.path, "PNG"):
                raise PlotError("could not write " + self.path)
            print("plots: wrote %s (%d bytes)" % (self.path, os.path.getsize(self.path)))
        return False


def plot_rail(path, columns, figures, note, start=14.5e-6, stop=16.5e-6, enable=1e-6):
    with Canvas(path, "VNEG from EN, typical corner, 5 uA load", note) as painter:
        time_us = [(value - enable) * 1e6 for value in columns["time"]]
        rail = columns["v(vneg)"]

        # start-up
        upper = Panel(painter, (70, 26, 540, 170), (-0.5, time_us[-1]), (-1.4, 0.2))
        upper.axes("time from EN (us)", "VNEG (V)")
        upper.hline(-1.2 * 1.05, "#a0a0a0")
        upper.hline(-1.2 * 0.95, "#a0a0a0")
        upper.span((start - enable) * 1e6, (stop - enable) * 1e6, "#fff2cc")
        upper.vline(figures["done_us"], "#2e8b57")
        upper.vline(figures["t_good_us"], "#c0392b")
        upper.curve(time_us, rail, COLOURS[0])
        upper.text(upper.x(figures["done_us"]) + 3, 120, "calibration done %.2f us" % figures["done_us"], "#2e8b57")
        upper.text(upper.x(figures["t_good_us"]) + 3, 60, "t_good %.2f us" % figures["t_good_us"], "#c0392b")
        upper.text(upper.x(start * 1e6 - 1.0) + 3, upper.y(-1.2 * 1.05) + 12, "+-5 % band", "#808080")

        # ripple window
        mean = figures["rail_mean_v"]
        half = max(8.0, figures["ripple_mv"] + 1.0)
        lower_range = (mean * 1e3 - half, mean * 1e3 + half)
        lower = Panel(painter, (70, 236, 540, 120), ((start - enable) * 1e6, (stop - enable) * 1e6), lower_range)
        lower.axes("time from EN (us), ripple window", "VNEG (mV)", y_format="%.0f")
        lower.hline(mean * 1e3, "#808080")
        lower.curve(time_us, [value * 1e3 for value in rail], COLOURS[0], 1.0)
        lower.text(80, 252, "mean %.4f V, ripple %.2f mV p-p" % (mean, figures["ripple_mv"]))


def plot_switch(path, runs, note):
    with Canvas(path, "Insertion loss and isolation, ANT to RF1 and RF2, 50 ohm", note) as painter:
        low, high = 0.5e9, 3.0e9
        loss_top = max(max(columns[name]) for _, columns in runs for name in ("il_sel0", "il_sel1"))
        upper = Panel(painter, (70, 26, 540, 150), (low, high), (0, max(1.2, math.ceil(loss_top * 5) / 5)))
        upper.axes("frequency (GHz)", "IL (dB)", x_scale=1e-9)
        upper.vline(1.9e9, "#a0a0a0")
        upper.hline(1.0, "#c0392b")
        iso_low = min(min(columns[name]) for _, columns in runs for name in ("iso_sel0", "iso_sel1"))
        lower = Panel(painter, (70, 216, 540, 140), (low, high), (10 * math.floor(min(iso_low, 20) / 10 - 0.5), 70))
        lower.axes("frequency (GHz)", "isolation (dB)", x_scale=1e-9)
        lower.vline(1.9e9, "#a0a0a0")
        lower.hline(20, "#c0392b")
        entries = [("IL and isolation at 1.9 GHz", None, False)]
        for number, (label, columns) in enumerate(runs):
            colour = COLOURS[number % len(COLOURS)]
            for throw, dashed in (("0", False), ("1", True)):
                upper.curve(columns["frequency"], columns["il_sel" + throw], colour, 1.2, dashed)
                lower.curve(columns["frequency"], columns["iso_sel" + throw], colour, 1.2, dashed)
            figures = switch_figures(columns)
            entries.append(("%s: %.2f dB / %.1f dB" % (label, figures["il_db"], figures["iso_db"]), colour, False))
        entries.append(("SEL=1 dashed, SEL=0 solid", "#000000", True))
        upper.legend(entries, bottom=True)
        upper.text(upper.x(1.9e9) + 3, upper.y(1.0) + 12, "limits at 1.9 GHz", "#c0392b")


def plot_spur(path, frequency, power, figures, note, limit=-90.0):
    with Canvas(path, "Pump spur at ANT into 50 ohm", note) as painter:
        top = 10 * math.ceil(max(max(power), limit) / 10 + 0.5)
        bottom = 10 * math.floor(min(power) / 10)
        panel = Panel(painter, (70, 26, 540, 320), (frequency[0], frequency[-1]), (max(bottom, top - 120), top), log_x=True)
        panel.axes("frequency (Hz)", "power (dBm)", x_format="%.0e")
        panel.hline(limit, "#c0392b")
        panel.curve(frequency, power, COLOURS[0])
        panel.text(panel.left + 6, panel.y(limit) - 3, "limit %g dBm" % limit, "#c0392b")
        panel.text(panel.left + 6, panel.top + 14, "worst %.1f dBm at %.4g Hz" % (figures["spur_dbm"], figures["spur_hz"]))


def plot_core(path, sources, note):
    """The drawn cells' layout pictures in a grid, each scaled into its own tile."""
    import pya
    with Canvas(path, "Drawn core cells (Magic Tcl, kit generators)", note, palette=True) as painter:
        across = 2 if len(sources) > 2 else len(sources)
        down = (len(sources) + across - 1) // across
        tile_width, tile_height = WIDTH // across, (HEIGHT - 44) // down
        for number, source in enumerate(sources):
            picture = pya.QImage(source)
            if picture.isNull():
                raise PlotError("could not read " + source)
            left, top = (number % across) * tile_width, 22 + (number // across) * tile_height
            scaled = picture.scaled(tile_width - 90, tile_height - 4, pya.Qt.KeepAspectRatio, pya.Qt.SmoothTransformation)
            painter.drawImage(pya.QPointF(left + 86, top + 2), scaled)
            name = os.path.basename(source)[len("layout_"):-len(".png")]
            painter.setPen(pya.QColor("#000000"))
            painter.drawText(pya.QPointF(left + 8, top + 16), name)


# ---- entry ----

def setting(name, default=None):
    return globals().get(name, default)


def measure():
    """Prints the figures that the script measures in one file, for tests/test_plots.tcl."""
    kind, path = setting("check"), setting("file")
    if not path:
        raise PlotError("check needs file=")
    if kind == "rail":
        figures = rail_figures(read_table(path, RAIL_COLUMNS))
    elif kind == "switch":
        figures = switch_figures(read_table(path, SWITCH_COLUMNS))
    elif kind == "spur":
        figures = spur_figures(*read_spectrum(path))
    else:
        raise PlotError("check must be rail, switch or spur")
    for name in sorted(figures):
        print("%s = %.6g" % (name, figures[name]))


def draw():
    out_dir = setting("out_dir", "doc")
    drawn = 0

    rail = setting("rail")
    if rail:
        columns = read_table(rail, RAIL_COLUMNS)
        figures = rail_figures(columns)
        for name in sorted(figures):
            print("rail %s = %.6g" % (name, figures[name]))
        plot_rail(os.path.join(out_dir, "plot_rail.png"), columns, figures, setting("rail_note", rail))
        drawn += 1

    switch = setting("switch")
    if switch:
        runs = []
        for entry in switch.split():
            label, _, file_path = entry.partition("=")
            if not file_path:
                raise PlotError("switch entries are LABEL=FILE, got " + entry)
            columns = read_table(file_path, SWITCH_COLUMNS)
            figures = switch_figures(columns)
            print("switch %s il_db = %.6g iso_db = %.6g" % (label, figures["il_db"], figures["iso_db"]))
            runs.append((label.replace("_", " "), columns))
        plot_switch(os.path.join(out_dir, "plot_switch.png"), runs, setting("switch_note", "schematic switch"))
        drawn += 1

    spur = setting("spur")
    if spur:
        frequency, power = read_spectrum(spur)
        figures = spur_figures(frequency, power)
        print("spur spur_dbm = %.6g spur_hz = %.6g" % (figures["spur_dbm"], figures["spur_hz"]))
        plot_spur(os.path.join(out_dir, "plot_spur.png"), frequency, power, figures, setting("spur_note", spur))
        drawn += 1

    layouts = setting("layouts")
    if layouts:
        plot_core(os.path.join(out_dir, "plot_core.png"), layouts.split(), setting("core_note", "drawn layout"))
        drawn += 1

    if drawn == 0:
        raise PlotError("nothing to draw: give rail=, switch=, spur= or layouts=")


# The -rd keys arrive as globals, so no function here may be named like a key.
def main():
    # KLayout exits 0 on SystemExit with a message, so errors leave through sys.exit(1).
    try:
        if setting("check"):
            measure()
        else:
            draw()
    except PlotError as error:
        sys.stderr.write("plots: %s\n" % error)
        sys.stdout.flush()
        sys.exit(1)


main()
