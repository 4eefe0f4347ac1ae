/* detheap: a deterministic heap for Magic, loaded with LD_PRELOAD by flow/extract_rc (built there, on first use, into build/detheap).
 *
 * Why: Magic's extresist visits nodes in the order of hash tables keyed by pointers, so
 * the subnode capacitances it prints depend on where the C library placed its objects:
 * a different kernel, environment size or ASLR gave a different last digit (and so a
 * Liberty differing in its 7th digit from one CI machine to the next).  Here every
 * malloc-family block and every anonymous mmap comes from fixed virtual addresses, in the
 * order of the requests only, so the same input gives the same addresses on any machine.
 *
 * Layout: one region per power-of-two size class (block size 2^c, naturally aligned),
 * each at ARENA + c * REGION, filled from the bottom; freed blocks go on a LIFO list of
 * their class.  Anonymous mmap without an address gets pages from MMAP_BASE upwards.
 * A region that cannot be mapped at its fixed address ends the process (exit 99) rather
 * than fall back to a machine-dependent one. */
#define _GNU_SOURCE
#include <errno.h>
#include <stddef.h>
#include <stdint.h>
#include <string.h>
#include <sys/mman.h>
#include <sys/syscall.h>
#include <unistd.h>

#define ARENA ((uintptr_t)0x100000000000ULL)     /* 16 TiB */
#define REGION_BITS 36                            /* 64 GiB of addresses per class */
#define MIN_CLASS 4                               /* 16-byte blocks */
#define MAX_CLASS 35
#define MMAP_BASE (ARENA + ((uintptr_t)(MAX_CLASS + 1) << REGION_BITS))
#define CHUNK ((size_t)1 << 22)                   /* a region grows 4 MiB at a time */

static void *free_list[MAX_CLASS + 1];
static uintptr_t next_free[MAX_CLASS + 1];         /* first unused address of a class */
static uintptr_t mapped_end[MAX_CLASS + 1];        /* end of the mapped part of a class */
static uintptr_t mmap_next = MMAP_BASE;
static volatile char lock_flag;

static void lock(void) { while (__atomic_test_and_set(&lock_flag, __ATOMIC_ACQUIRE)) ; }
static void unlock(void) { __atomic_clear(&lock_flag, __ATOMIC_RELEASE); }

static void *sys_mmap(void *a, size_t n, int prot, int flags, int fd, off_t off)
{
    return (void *)syscall(SYS_mmap, a, n, prot, flags, fd, off);
}

static void die(const char *msg)
{
    (void)!write(2, msg, strlen(msg));
    _exit(99);
}

/* maps [at, at + n) at exactly that address */
static void map_fixed(uintptr_t at, size_t n)
{
    void *p = sys_mmap((void *)at, n, PROT_READ | PROT_WRITE,
                       MAP_PRIVATE | MAP_ANONYMOUS | MAP_FIXED_NOREPLACE | MAP_NORESERVE, -1, 0);
    if (p != (void *)at)
        die("detheap: the fixed address range is not free on this machine\n");
}

static int class_of_size(size_t n)
{
    int c = MIN_CLASS;
    while (c <= MAX_CLASS && ((size_t)1 << c) < n) c++;
    return c;
}

static int class_of_ptr(const void *p)
{
    uintptr_t a = (uintptr_t)p;
    if (a < ARENA || a >= MMAP_BASE) return -1;
    return (int)((a - ARENA) >> REGION_BITS);
}

static void *alloc_class(int c)
{
    if (c > MAX_CLASS) { errno = ENOMEM; return NULL; }
    size_t size = (size_t)1 << c;
    lock();
    void *p = free_list[c];
    if (p) {
        free_list[c] = *(void **)p;
        unlock();
        return p;
    }
    if (!next_free[c]) next_free[c] = mapped_end[c] = ARENA + ((uintptr_t)c << REGION_BITS);
    if (next_free[c] + size > ARENA + ((uintptr_t)(c + 1) << REGION_BITS)) {
        unlock(); errno = ENOMEM; return NULL;
    }
    while (next_free[c] + size > mapped_end[c]) {
        size_t grow = size > CHUNK ? size : CHUNK;
        map_fixed(mapped_end[c], grow);
        mapped_end[c] += grow;
    }
    p = (void *)next_free[c];
    next_free[c] += size;
    unlock();
    return p;
}

void *malloc(size_t n) { return alloc_class(class_of_size(n ? n : 1)); }

void free(void *p)
{
    int c = class_of_ptr(p);
    if (c < 0) return;                 /* NULL, or not ours (none should exist) */
    lock();
    *(void **)p = free_list[c];
    free_list[c] = p;
    unlock();
}

void *calloc(size_t k, size_t n)
{
    if (n && k > (size_t)-1 / n) { errno = ENOMEM; return NULL; }
    void *p = malloc(k * n);
    if (p) memset(p, 0, k * n);
    return p;
}

void *realloc(void *p, size_t n)
{
    if (!p) return malloc(n);
    if (!n) { free(p); return NULL; }
    int c = class_of_ptr(p);
    if (c < 0)          /* only the dynamic loader allocates before this heap: never reached */
        die("detheap: realloc of a block this heap did not allocate\n");
    size_t have = (size_t)1 << c;
    if (n <= have) return p;
    void *q = malloc(n);
    if (q) { memcpy(q, p, have); free(p); }
    return q;
}

void *reallocarray(void *p, size_t k, size_t n)
{
    if (n && k > (size_t)-1 / n) { errno = ENOMEM; return NULL; }
    return realloc(p, k * n);
}

/* blocks of 2^c are aligned to 2^c: an alignment is a minimum size */
void *memalign(size_t align, size_t n) { return malloc(n > align ? n : align); }
void *aligned_alloc(size_t align, size_t n) { return memalign(align, n); }
void *valloc(size_t n) { return memalign(4096, n); }
void *pvalloc(size_t n) { return memalign(4096, (n + 4095) & ~(size_t)4095); }
int posix_memalign(void **out, size_t align, size_t n)
{
    void *p = memalign(align, n);
    if (!p) return ENOMEM;
    *out = p;
    return 0;
}
size_t malloc_usable_size(void *p) { int c = class_of_ptr(p); return c < 0 ? 0 : (size_t)1 << c; }

void *mmap(void *a, size_t n, int prot, int flags, int fd, off_t off)
{
    if (a || !(flags & MAP_ANONYMOUS) || (flags & MAP_FIXED))
        return sys_mmap(a, n, prot, flags, fd, off);
    size_t len = (n + 4095) & ~(size_t)4095;
    lock();
    uintptr_t at = mmap_next;
    mmap_next += len;
    unlock();
    void *p = sys_mmap((void *)at, n, prot, flags | MAP_FIXED_NOREPLACE, fd, off);
    if (p != (void *)at)
        die("detheap: the fixed mmap range is not free on this machine\n");
    return p;
}
void *mmap64(void *a, size_t n, int prot, int flags, int fd, off_t off) { return mmap(a, n, prot, flags, fd, off); }
