"""Process-kit knowledge, one module per kit, apart from the generators that use it."""
