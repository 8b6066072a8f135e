import argparse
import sys
from pathlib import Path

from . import cells, template as template_module
from .canvas import BACKENDS, canvas_class


def draw(template, short_name, backend):
    generator = cells.generator(short_name)
    canvas = canvas_class(backend)(template, short_name, generator.SITES)
    return generator.draw(canvas)


def write_gds(template, names, backend, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for short_name in names:
        canvas = draw(template, short_name, backend)
        written.append(canvas.write_gds(folder / f"{canvas.name}.gds"))
    return written


def write_lef(template, names, folder):
    from . import lef
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = [lef.write_site(template, folder / f"{template.site.name}.lef")]
    for short_name in names:
        canvas = draw(template, short_name, "gdstk")
        written.append(lef.write_cell(canvas, cells.generator(short_name), folder / f"{canvas.name}.lef"))
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m isthmus_slice.build")
    parser.add_argument("view", choices=["gds", "lef"])
    parser.add_argument("--out", required=True)
    parser.add_argument("--backend", choices=BACKENDS, default="gdstk")
    parser.add_argument("--template", default=str(template_module.DEFAULT_PATH))
    parser.add_argument("cells", nargs="*", default=cells.NAMES)
    arguments = parser.parse_args(argv)
    try:
        template = template_module.load(arguments.template)
    except template_module.TemplateError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if arguments.view == "gds":
        paths = write_gds(template, arguments.cells, arguments.backend, arguments.out)
    else:
        paths = write_lef(template, arguments.cells, arguments.out)
    for path in paths:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
