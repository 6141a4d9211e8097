# urlac characterisation


class CharacteriseError(Exception):
    pass
