import io
import sys
from pathlib import Path

from PIL import Image

WIDTH = 640
COLOURS = 32
LIMIT_BYTES = 200_000


def main(source, target):
    image = Image.open(source).convert("RGB")
    image.thumbnail((WIDTH, WIDTH), Image.LANCZOS)
    # a small palette keeps the layers apart and the file under its limit
    image = image.quantize(colors=COLOURS, method=Image.Quantize.MEDIANCUT)
    encoded = io.BytesIO()
    image.save(encoded, "PNG", optimize=True)
    size = len(encoded.getvalue())
    if size > LIMIT_BYTES:
        raise SystemExit(f"{target} would be {size} bytes, over {LIMIT_BYTES}")
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_bytes(encoded.getvalue())
    print(f"{target}: {image.width} x {image.height}, {size} bytes")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 flow/picture.py SOURCE TARGET")
    main(*sys.argv[1:])
