"""Reading and writing $readmemh images."""

import string

from .array import WORD_BITS, WORDS

HEX_DIGITS = set(string.hexdigits)
MAX_DIGITS = 4


class ImageError(Exception):
    def __init__(self, path, line, what):
        where = path if line is None else f"{path}:{line}"
        super().__init__(f"{where}: {what}")
        self.path = path
        self.line = line
        self.what = what


def parse_word(text):
    """Return the word on one line, or raise ValueError saying what is wrong."""
    if not text.strip():
        raise ValueError("empty line, expected one word")
    if text[0].isspace():
        raise ValueError("leading whitespace before the word")
    if text.startswith("@"):
        raise ValueError("address marks are not allowed")
    if text.startswith("//") or text.startswith("/*"):
        raise ValueError("comments are not allowed")

    body = text.rstrip()
    if any(character.isspace() for character in body):
        raise ValueError(f"more than one word on the line: '{body}'")
    for character in body:
        if character not in HEX_DIGITS:
            raise ValueError(f"bad hex digit '{character}' in '{body}'")

    value = int(body, 16)
    if value >> WORD_BITS:
        raise ValueError(f"word {body} is wider than {WORD_BITS} bits")
    if len(body) > MAX_DIGITS:
        raise ValueError(f"word {body} has more than {MAX_DIGITS} hex digits")
    return value


def read_image(path):
    """The 1024 words of an image, or ImageError naming the first bad line."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise ImageError(path, None, f"cannot read the image ({error.strerror})") from error

    if not data:
        raise ImageError(path, 1, f"empty file, expected {WORDS} words")

    lines = data.split(b"\n")
    if lines[-1] == b"":
        lines.pop()

    words = []
    for number, raw in enumerate(lines, start=1):
        if number > WORDS:
            raise ImageError(path, number, f"more than {WORDS} words")
        try:
            text = raw.decode("ascii")
        except UnicodeDecodeError:
            raise ImageError(path, number, "non-ASCII byte on the line") from None
        try:
            words.append(parse_word(text))
        except ValueError as error:
            raise ImageError(path, number, str(error)) from None

    if len(words) < WORDS:
        raise ImageError(path, len(words) + 1, f"image ends after {len(words)} words, expected {WORDS}")
    return words


def image_text(words):
    return "".join(f"{word:04x}\n" for word in words)
