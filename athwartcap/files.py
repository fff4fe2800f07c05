from pathlib import Path


def read_text(path, error_class):
    """The text of a file; bytes that are not UTF-8 raise error_class naming the file and line."""
    content = Path(path).read_bytes()
    try:
        return content.decode("utf-8")
    except UnicodeDecodeError as error:
        line = content.count(b"\n", 0, error.start) + 1
        raise error_class(f"{path} line {line}: byte 0x{content[error.start]:02x} is not UTF-8 text") from None


def check_output(path, error_class):
    """Raise error_class unless path can be written as a file into a folder that already exists."""
    path = Path(path)
    folder = path.parent
    if not folder.is_dir():
        raise error_class(f"folder {folder} of {path} does not exist")
    if path.is_dir():
        raise error_class(f"{path} is a folder, not a file")
    return path
