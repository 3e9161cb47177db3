# ===========================================================================
# templates.py      CACE templates written from the benches
# ===========================================================================

import argparse
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, os.pardir)
SCRIPT = "cace/templates.py"

# Figures in the order of the datasheet's variables, and the factor from the
# bench's unit to the SI unit that CACE compares its limits in.
BENCHES = {
    "noise":  {"about":   "CACE bench for comparator input noise",
               "figures": ["vn_030", "vn_055", "vn_080"],
               "scale":   1e-6,
               "seed":    False},
    "delay":  {"about":   "CACE bench for comparator delay",
               "figures": ["tpd_rise_030", "tpd_rise_055", "tpd_rise_080",
                           "tpd_fall_030", "tpd_fall_055", "tpd_fall_080"],
               "scale":   1e-9,
               "seed":    False},
    "offset": {"about":   "CACE bench for comparator offset and hysteresis",
               "figures": ["vos_030", "vos_055", "vos_080",
                           "hys_030", "hys_055", "hys_080", "vos_spread"],
               "scale":   1e-3,
               "seed":    True},
}

# A figure the bench leaves out reaches CACE as this value and fails.
MISSING = "1e99"

RULE = "* " + "=" * 75
ECHO = re.compile(r'^(\s*)echo "(\w*(?:\$name)?\w*) = \$&(\w+)"\s*$')


class TemplateError(RuntimeError):
    pass


def body(name):
    """The bench without its opening comments and its .end."""
    with open(os.path.join(ROOT, "benches", f"{name}.sp")) as handle:
        lines = handle.read().splitlines()
    while lines and (not lines[0].strip() or lines[0].startswith("*")):
        lines.pop(0)
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or lines[-1].strip().lower() != ".end":
        raise TemplateError(f"benches/{name}.sp does not end with .end")
    lines.pop()
    while lines and not lines[-1].strip():
        lines.pop()
    return lines


def printed(pattern, figures):
    expression = re.compile(re.escape(pattern).replace(r"\$name", r"\w+") + "$")
    return [figure for figure in figures if expression.match(figure)]


def control(lines, name, figures, scale):
    """The bench's control block, with each figure also kept for the data file."""
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1:
        raise TemplateError(f"benches/{name}.sp has no single .control block")
    out, found = [], set()
    for index, line in enumerate(lines):
        if index == ends[0]:
            values = " ".join(f"${'cace_' + figure}" for figure in figures)
            out += ["", "* figures for CACE",
                    f"echo {values} > CACE{{simpath}}/CACE{{filename}}_CACE{{N}}.data"]
        out.append(line)
        if index == starts[0]:
            out.append("* figures for CACE, in SI units")
            out += [f"set cace_{figure} = {MISSING}" for figure in figures]
        match = ECHO.match(line)
        if match and printed(match.group(2), figures):
            indent, pattern, vector = match.groups()
            found.update(printed(pattern, figures))
            out.append(f"{indent}let cace_value = {vector} * {scale:g}")
            out.append(f'{indent}set cace_{pattern} = "$&cace_value"')
    missing = [figure for figure in figures if figure not in found]
    if missing:
        raise TemplateError(f"benches/{name}.sp prints no {', '.join(missing)}")
    return out


def escaped(text):
    if "\\" in text or "@" in text:
        raise TemplateError("a bench holds a backslash or @, which xschem would change")
    return text.replace("{", "\\{").replace("}", "\\}").replace('"', '\\\\"')


def template(name):
    bench = BENCHES[name]
    corner = ["* corner",
              ".lib cornerMOSlv.lib mos_CACE{process}",
              ".lib cornerRES.lib res_CACE{res}"]
    if bench["seed"]:
        corner.append(".option seed=CACE{seed}")
    corner += [".temp CACE{temp}",
               ".param vdd = CACE{vdd}",
               ".include CACE{DUT_path}",
               "",
               f"* benches/{name}.sp"]
    lines = control(body(name), name, bench["figures"], bench["scale"])
    code = escaped("\n".join(corner + lines))
    return (f"v {{xschem version=3.4.7 file_version=1.2\n"
            f"{RULE}\n"
            f"* {name + '.sch':<17} {bench['about']}\n"
            f"{RULE}\n"
            f"* written by {SCRIPT} from benches/{name}.sp\n"
            f"}}\n"
            f"G {{}}\nK {{}}\nV {{}}\nS {{}}\nE {{}}\n"
            f"C {{devices/code.sym}} 0 0 0 0 {{name={name} only_toplevel=true\n"
            f'value="\n{code}\n"}}\n')


def main(argv=None):
    parser = argparse.ArgumentParser(prog=SCRIPT)
    parser.add_argument("--check", action="store_true",
                        help="only compare the templates with the benches")
    args = parser.parse_args(argv)
    stale = []
    try:
        for name in BENCHES:
            text = template(name)
            path = os.path.join(HERE, "templates", f"{name}.sch")
            current = None
            if os.path.isfile(path):
                with open(path) as handle:
                    current = handle.read()
            if current == text:
                continue
            stale.append(os.path.relpath(path, ROOT))
            if not args.check:
                with open(path, "w") as handle:
                    handle.write(text)
    except (OSError, TemplateError) as error:
        print(f"templates: {error}", file=sys.stderr)
        return 2
    for path in stale:
        print(f"{path} {'differs from its bench' if args.check else 'written'}")
    return 1 if args.check and stale else 0


if __name__ == "__main__":
    sys.exit(main())
