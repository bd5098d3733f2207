import os
import struct
import zlib

import pya

GDS = "build/gds/corr_mult_core.gds"
PNG = "doc/corr_mult_layout.png"
NOTE = ("corr_mult_core as drawn by layout/corr_mult.py, rendered from build/gds/corr_mult_core.gds "
        "by layout/corr_mult_png.py with KLayout; regenerate with make layout-png")
SIGNATURE = b"\x89PNG\r\n\x1a\n"


def with_text(image, key, text):
    """The PNG bytes with a tEXt chunk after the header chunk."""
    if not image.startswith(SIGNATURE) or image[12:16] != b"IHDR":
        raise ValueError("not a PNG image")
    length = struct.unpack(">I", image[8:12])[0]
    end = len(SIGNATURE) + 12 + length
    body = key.encode("latin-1") + b"\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    return image[:end] + chunk + image[end:]


def main():
    view = pya.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    # the kit's text layers and PCell annotations clutter a small picture
    for layer in view.each_layer():
        if layer.source_datatype in (25,) or layer.source_layer in (63, 51, 52):
            layer.visible = False
    scratch = PNG + ".tmp"
    view.save_image(scratch, 800, 800)
    with open(scratch, "rb") as handle:
        image = handle.read()
    os.remove(scratch)
    with open(PNG, "wb") as handle:
        handle.write(with_text(image, "Comment", NOTE))


if __name__ == "__main__":
    main()
