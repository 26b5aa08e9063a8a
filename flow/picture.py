import sys
from pathlib import Path

from PIL import Image

WIDTH = 900
LIMIT_BYTES = 200_000


def main(source, target):
    image = Image.open(source).convert("RGB")
    image.thumbnail((WIDTH, WIDTH), Image.LANCZOS)
    # a palette of 64 colours keeps the layers apart and the file small
    image = image.quantize(colors=64, method=Image.Quantize.MEDIANCUT)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    image.save(target, optimize=True)
    size = Path(target).stat().st_size
    if size > LIMIT_BYTES:
        raise SystemExit(f"{target} is {size} bytes, over {LIMIT_BYTES}")
    print(f"{target}: {image.width} x {image.height}, {size} bytes")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 flow/picture.py SOURCE TARGET")
    main(*sys.argv[1:])
