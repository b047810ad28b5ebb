# =============================================================================
# picture.py : a layout view saved as a small PNG with its caption
# =============================================================================
# The layout scripts draw their committed pictures through save(), so each
# picture names the script that made it inside the image.

import io

from PIL import Image, ImageDraw

BAND = 22           # px of caption below the view
COLOURS = 64        # a palette keeps the committed PNG small


def save(view, path, width, height, caption):
    """Write the view at width by height px with caption in a band below it."""
    pixels = view.get_pixels_with_options(width, height)
    layout = Image.open(io.BytesIO(pixels.to_png_data())).convert("RGB")
    picture = Image.new("RGB", (width, height + BAND), "black")
    picture.paste(layout, (0, 0))
    ImageDraw.Draw(picture).text((6, height + 5), caption, fill="white")
    picture.quantize(colors=COLOURS).save(path, optimize=True)
