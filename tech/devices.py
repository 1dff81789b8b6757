# This generator writes one flattened GDS per line of a device list, drawn by the SG13_dev
# PCells of the kit under $PDK_ROOT. Every line is checked against its PCell declaration and
# the kit's own limits before any file is written, and any error stops the run with a
# non-zero exit. Usage, with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout:
#   klayout -zz -r tech/devices.py -rd list=tech/devices.txt -rd out=build/gds/dev

import os
import re
import sys

import pya

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
DBU = 0.001

# tolerance for limit checks in um, far below one database unit
TOLERANCE = 1e-6

# declaration parameters that hold a minimum, by the parameter they limit
MINIMUM_PARAMETERS = {"w": "Wmin", "l": "Lmin", "ps": "PSmin"}

NAME_PATTERN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


class DeviceError(Exception):
    pass


def fail(message):
    sys.stdout.flush()
    sys.stderr.write("devices: %s\n" % message)
    sys.stderr.flush()
    # klayout -zz can exit 0 after an uncaught Python exception, so leave the process directly
    os._exit(1)


# script arguments
def argument(name):
    # -rd defines globals, and "list" would shadow the builtin
    value = globals().pop(name, None)
    if value is None or str(value) == "":
        fail("no %s value (give -rd %s=...)" % (name, name))
    return str(value)


# kit
def load_kit():
    pdk_root = os.environ.get("PDK_ROOT", "")
    if pdk_root == "":
        fail("PDK_ROOT is not set")
    kit = os.path.realpath(os.path.join(pdk_root, "ihp-sg13g2"))
    if not os.path.isdir(kit):
        fail("no kit at %s (PDK_ROOT=%s)" % (kit, pdk_root))

    library = pya.Library.library_by_name(LIBRARY)
    if library is None:
        fail("PCell library %s not found (KLAYOUT_PATH=%s)"
             % (LIBRARY, os.environ.get("KLAYOUT_PATH", "")))
    if not pya.Technology.has_technology(TECHNOLOGY):
        fail("technology %s not found (KLAYOUT_PATH=%s)"
             % (TECHNOLOGY, os.environ.get("KLAYOUT_PATH", "")))

    # only the kit under PDK_ROOT may be used
    module = sys.modules.get(type(library).__module__)
    source = os.path.realpath(getattr(module, "__file__", "") or "")
    if not source.startswith(kit + os.sep):
        fail("PCell library %s is loaded from %s, not from %s"
             % (LIBRARY, source or "an unknown place", kit))

    return library


# PCell errors
def watch_pcell_errors():
    # The kit's PCell wrapper catches every exception raised while drawing, prints the
    # traceback and keeps whatever was drawn so far. Its traceback printer is wrapped here
    # so that such a device is caught even when it is not empty.
    import cni.dlo

    wrapper = getattr(cni.dlo, "PCellWrapper", None)
    printer = getattr(wrapper, "_printTraceBack", None)
    if printer is None:
        fail("the kit's PCell wrapper has no traceback printer to watch for PCell errors")
    errors = []

    def record(self):
        errors.append(self.name())
        printer(self)

    wrapper._printTraceBack = record
    return errors


# list parsing
def numeric(key, text):
    from cni.numeric import Numeric

    try:
        return float(Numeric(text))
    except Exception:
        raise DeviceError("%s=%s is not a number" % (key, text))


def integer(key, text):
    try:
        return int(text, 10)
    except ValueError:
        raise DeviceError("%s=%s is not an integer" % (key, text))


def convert(declaration, text):
    kind = declaration.type
    key = declaration.name
    if kind == pya.PCellParameterDeclaration.TypeString:
        return text
    if kind == pya.PCellParameterDeclaration.TypeInt:
        return integer(key, text)
    if kind == pya.PCellParameterDeclaration.TypeDouble:
        return numeric(key, text)
    if kind == pya.PCellParameterDeclaration.TypeBoolean:
        if text.lower() in ("true", "1"):
            return True
        if text.lower() in ("false", "0"):
            return False
        raise DeviceError("%s=%s is not a boolean" % (key, text))
    raise DeviceError("%s has a type that cannot be given in a list" % key)


def parse(path):
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except (OSError, UnicodeDecodeError) as error:
        fail("cannot read list file %s: %s" % (path, error))

    entries = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = "%s:%d" % (path, number)
        if len(fields) < 2:
            fail("%s: need NAME PCELL [key=value ...], got %r" % (where, line.strip()))
        parameters = {}
        for field in fields[2:]:
            key, equals, value = field.partition("=")
            if not equals or key == "" or value == "":
                fail("%s: malformed parameter %r (expected key=value)" % (where, field))
            if key in parameters:
                fail("%s: parameter %s given twice" % (where, key))
            parameters[key] = value
        entries.append((where, fields[0], fields[1], parameters))

    if not entries:
        fail("list file %s holds no devices" % path)
    return entries


# parameter checks
def tech_parameters():
    from cni.tech import Tech

    return Tech.get(LIBRARY).getTechParams()


def minimum(pcell, key, declarations):
    # The KLayout variants of ntap1 and ptap1 declare no Wmin or Lmin, but their code
    # clamps w and l to the tech parameter <pcell>_minLW.
    limit = MINIMUM_PARAMETERS.get(key)
    if limit in declarations:
        return limit, numeric(limit, declarations[limit].default) * 1e6
    if key in ("w", "l"):
        value = tech_parameters().get(pcell + "_minLW")
        if value is not None:
            return pcell + "_minLW", numeric(pcell + "_minLW", value) * 1e6
    return None, None


def check(pcell, declarations, parameters):
    values = {}
    for key, text in parameters.items():
        if key not in declarations:
            raise DeviceError("%s has no parameter %s" % (pcell, key))
        declaration = declarations[key]
        value = convert(declaration, text)

        choices = declaration.choice_values()
        if choices and value not in choices:
            raise DeviceError("%s=%s is not one of %s"
                              % (key, text, ", ".join(str(choice) for choice in choices)))
        if declaration.min_value is not None and value < declaration.min_value:
            raise DeviceError("%s=%s is below the PCell minimum %s"
                              % (key, text, declaration.min_value))
        if declaration.max_value is not None and value > declaration.max_value:
            raise DeviceError("%s=%s is above the PCell maximum %s"
                              % (key, text, declaration.max_value))
        values[key] = value

    # The MOS PCells divide w by ng and compare the finger width with Wmin.
    fingers = 1
    if "ng" in declarations:
        text = parameters.get("ng", declarations["ng"].default)
        fingers = integer("ng", str(text))
        if fingers < 1:
            raise DeviceError("ng=%s, need at least one finger" % text)

    for key in MINIMUM_PARAMETERS:
        if key not in declarations:
            continue
        limit, least = minimum(pcell, key, declarations)
        if limit is None:
            continue
        text = parameters.get(key, declarations[key].default)
        size = numeric(key, str(text)) * 1e6
        if key == "w" and fingers > 1:
            if size / fingers < least - TOLERANCE:
                raise DeviceError("w=%s with ng=%d gives fingers of %.4g um, below %s %.4g um"
                                  % (text, fingers, size / fingers, limit, least))
        elif size < least - TOLERANCE:
            raise DeviceError("%s=%s is below %s %.4g um" % (key, text, limit, least))

    return values


# generation
def generate(library, errors, pcell, values, name, path):
    layout = pya.Layout()
    layout.dbu = DBU
    layout.technology_name = TECHNOLOGY
    top = layout.create_cell(name)

    errors.clear()
    device = layout.create_cell(pcell, LIBRARY, values)
    if device is None:
        raise DeviceError("%s could not be instantiated" % pcell)
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)

    if errors:
        raise DeviceError("%s raised an error while drawing (traceback above)" % pcell)
    if top.is_empty() or top.bbox().empty():
        raise DeviceError("%s gave an empty layout" % pcell)
    cells = [cell.name for cell in layout.each_cell()]
    if cells != [name]:
        raise DeviceError("%s left cells %s after flattening" % (pcell, " ".join(cells)))

    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    part = path + ".part"
    try:
        layout.write(part, options)
        os.replace(part, path)
    finally:
        if os.path.exists(part):
            os.remove(part)

    return top.dbbox()


def main():
    list_path = argument("list")
    output = argument("out")

    entries = parse(list_path)
    library = load_kit()
    errors = watch_pcell_errors()

    # check every line before any file is written
    devices = []
    seen = {}
    for where, name, pcell, parameters in entries:
        if not NAME_PATTERN.match(name):
            fail("%s: device name %r is not a plain cell name" % (where, name))
        if name in seen:
            fail("%s: device %s already given at %s" % (where, name, seen[name]))
        seen[name] = where

        declaration = library.layout().pcell_declaration(pcell)
        if declaration is None:
            fail("%s: %s: no PCell %s in %s" % (where, name, pcell, LIBRARY))
        declarations = {item.name: item for item in declaration.get_parameters()}
        try:
            values = check(pcell, declarations, parameters)
        except DeviceError as error:
            fail("%s: %s: %s" % (where, name, error))
        devices.append((where, name, pcell, values))

    try:
        os.makedirs(output, exist_ok=True)
    except OSError as error:
        fail("cannot create output directory %s: %s" % (output, error))

    for where, name, pcell, values in devices:
        path = os.path.join(output, name + ".gds")
        try:
            box = generate(library, errors, pcell, values, name, path)
        except (DeviceError, OSError, RuntimeError) as error:
            fail("%s: %s: %s" % (where, name, error))
        print("%-18s %9.3f %9.3f %9.3f %9.3f" % (name, box.left, box.bottom, box.right, box.top))
        sys.stdout.flush()


try:
    main()
except SystemExit as error:
    sys.stdout.flush()
    sys.stderr.flush()
    os._exit(error.code if isinstance(error.code, int) else 1)
except BaseException as error:
    fail("internal error: %s: %s" % (type(error).__name__, error))
